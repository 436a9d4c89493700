`timescale 1ps / 1fs

// Real-number model of the receive chain, from photodiode current to OUTP - OUTN and the
// comparator's decision. Each analog block is a rational transfer function in s whose
// coefficients the model bench fits from simulations of the chain at one corner and writes to
// the parameter file. Self-heating is one more section, a shelf with a pole and a zero. At
// start the model turns each one into a digital filter by the bilinear transform, and then
// steps all of them every STEP_PS.
module tia_model #(
  parameter PARAMETERS = "model.params",
  parameter real STEP_PS = 0.1
) (
  input  real        iph,
  input  real        extra_offset,
  input  logic [5:0] code,
  input  logic       strobe,
  output real        vout,
  output logic       dec
);

  // parameters from the fit
  real pd_cj, pd_rs, pd_cp, pd_cin, pd_lb;
  real stage_rin, stage_zt, stage_wz, stage_w0, stage_q;
  real conv_gain, conv_wp;
  real thermal_shelf, thermal_tau;
  real buf_gain, buf_wp;
  real dac_zero;
  real dac_bit [0:5];
  real cmp_offset;

  // digital sections: numerator b and denominator a in powers of 1/z, and the states
  localparam int PD = 0, STAGE = 1, CONV = 2, BUFFER = 3, THERMAL = 4;
  real zb [0:4][0:4], za [0:4][0:4], zs [0:4][0:4];

  // signals along the chain
  real i_in;      // current into the input stage
  real v_t;       // node T
  real v_conv;    // converter output, differential
  real v_heat;    // the same with the self-heating shelf
  real v_dac;     // DAC and offset, referred to the buffer input
  real v_out;

  // scratch for the transform
  real s_num [0:4], s_den [0:4];

  function automatic real dac_output(input logic [5:0] value);
    real sum;
    sum = dac_zero;
    for (int k = 0; k < 6; k++)
      if (value[k]) sum = sum + dac_bit[k];
    return sum;
  endfunction

  // bilinear transform of s_num/s_den (order n) into a section, normalised to a[0] = 1
  task automatic bilinear(input int section, input int n);
    real k2, scale, term [0:4], poly [0:4], next [0:4];
    k2 = 2.0 / (STEP_PS * 1.0e-12);
    for (int i = 0; i <= 4; i++) begin
      zb[section][i] = 0.0;
      za[section][i] = 0.0;
      zs[section][i] = 0.0;
    end
    for (int k = 0; k <= n; k++) begin
      // (1 - x)^k (1 + x)^(n - k), x = 1/z
      for (int i = 0; i <= 4; i++) poly[i] = (i == 0) ? 1.0 : 0.0;
      for (int m = 0; m < n; m++) begin
        for (int i = 0; i <= 4; i++) next[i] = poly[i];
        for (int i = 1; i <= 4; i++) next[i] = next[i] + ((m < k) ? -poly[i - 1] : poly[i - 1]);
        for (int i = 0; i <= 4; i++) poly[i] = next[i];
      end
      scale = k2 ** k;
      for (int i = 0; i <= n; i++) begin
        zb[section][i] = zb[section][i] + s_num[k] * scale * poly[i];
        za[section][i] = za[section][i] + s_den[k] * scale * poly[i];
      end
    end
    scale = za[section][0];
    for (int i = 0; i <= 4; i++) begin
      zb[section][i] = zb[section][i] / scale;
      za[section][i] = za[section][i] / scale;
    end
  endtask

  // parameter file
  task automatic read_parameters;
    integer file, count;
    logic [23:0] seen;
    string name;
    real value;
    file = $fopen(PARAMETERS, "r");
    if (file == 0) $fatal(1, "tia_model: cannot open %s", PARAMETERS);
    seen = '0;
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", name, value);
      if (count != 2) $fatal(1, "tia_model: unreadable line in %s", PARAMETERS);
      if (name == "pd_cj") begin pd_cj = value; seen[0] = 1'b1; end
      else if (name == "pd_rs") begin pd_rs = value; seen[1] = 1'b1; end
      else if (name == "pd_cp") begin pd_cp = value; seen[2] = 1'b1; end
      else if (name == "pd_cin") begin pd_cin = value; seen[3] = 1'b1; end
      else if (name == "pd_lb") begin pd_lb = value; seen[4] = 1'b1; end
      else if (name == "stage_rin") begin stage_rin = value; seen[5] = 1'b1; end
      else if (name == "stage_zt") begin stage_zt = value; seen[6] = 1'b1; end
      else if (name == "stage_wz") begin stage_wz = value; seen[7] = 1'b1; end
      else if (name == "stage_w0") begin stage_w0 = value; seen[8] = 1'b1; end
      else if (name == "stage_q") begin stage_q = value; seen[9] = 1'b1; end
      else if (name == "conv_gain") begin conv_gain = value; seen[10] = 1'b1; end
      else if (name == "conv_wp") begin conv_wp = value; seen[11] = 1'b1; end
      else if (name == "buf_gain") begin buf_gain = value; seen[12] = 1'b1; end
      else if (name == "buf_wp") begin buf_wp = value; seen[13] = 1'b1; end
      else if (name == "dac_zero") begin dac_zero = value; seen[14] = 1'b1; end
      else if (name == "dac_bit0") begin dac_bit[0] = value; seen[15] = 1'b1; end
      else if (name == "dac_bit1") begin dac_bit[1] = value; seen[16] = 1'b1; end
      else if (name == "dac_bit2") begin dac_bit[2] = value; seen[17] = 1'b1; end
      else if (name == "dac_bit3") begin dac_bit[3] = value; seen[18] = 1'b1; end
      else if (name == "dac_bit4") begin dac_bit[4] = value; seen[19] = 1'b1; end
      else if (name == "dac_bit5") begin dac_bit[5] = value; seen[20] = 1'b1; end
      else if (name == "cmp_offset") begin cmp_offset = value; seen[21] = 1'b1; end
      else if (name == "thermal_shelf") begin thermal_shelf = value; seen[22] = 1'b1; end
      else if (name == "thermal_tau") begin thermal_tau = value; seen[23] = 1'b1; end
      else $fatal(1, "tia_model: unknown parameter %s in %s", name, PARAMETERS);
    end
    $fclose(file);
    if (seen !== '1) $fatal(1, "tia_model: parameters missing from %s (found %b)", PARAMETERS, seen);
    if (!(thermal_shelf > 0.0) || !(thermal_tau > 0.0))
      $fatal(1, "tia_model: thermal_shelf and thermal_tau must be positive in %s", PARAMETERS);
  endtask

  initial begin
    real a, b, c, d;

    read_parameters;

    // photodiode and bond wire, equation (1) of the InP reference:
    // A_it(s) = I_in / I_d = 1 / (1 + a s + b s^2 + c s^3 + d s^4), with Z_in taken as R_in
    a = stage_rin * (pd_cj + pd_cp + pd_cin) + pd_rs * pd_cj;
    b = pd_lb * (pd_cj + pd_cp) + pd_rs * pd_cj * stage_rin * (pd_cin + pd_cp);
    c = pd_lb * (pd_cin * stage_rin * (pd_cp + pd_cj) + pd_cp * pd_cj * pd_rs);
    d = pd_lb * pd_cp * pd_rs * pd_cj * stage_rin * pd_cin;
    s_num = '{1.0, 0.0, 0.0, 0.0, 0.0};
    s_den = '{1.0, a, b, c, d};
    bilinear(PD, 4);

    // input stage, two poles and a zero: Z(s) = Z_t (1 + s/w_z) / (1 + s/(w_0 Q) + s^2/w_0^2)
    s_num = '{stage_zt, stage_zt / stage_wz, 0.0, 0.0, 0.0};
    s_den = '{1.0, 1.0 / (stage_w0 * stage_q), 1.0 / (stage_w0 * stage_w0), 0.0, 0.0};
    bilinear(STAGE, 2);

    // converter and buffer, one pole each: G / (1 + s/w_p)
    s_num = '{conv_gain, 0.0, 0.0, 0.0, 0.0};
    s_den = '{1.0, 1.0 / conv_wp, 0.0, 0.0, 0.0};
    bilinear(CONV, 1);

    s_num = '{buf_gain, 0.0, 0.0, 0.0, 0.0};
    s_den = '{1.0, 1.0 / buf_wp, 0.0, 0.0, 0.0};
    bilinear(BUFFER, 1);

    // self-heating: H(s) = (r + s tau) / (1 + s tau), so the DC gain is r times the fast gain,
    // with the pole at 1/tau and the zero at r/tau
    s_num = '{thermal_shelf, thermal_tau, 0.0, 0.0, 0.0};
    s_den = '{1.0, thermal_tau, 0.0, 0.0, 0.0};
    bilinear(THERMAL, 1);

    // start from the operating point with no photocurrent
    v_dac = (dac_output(code) + extra_offset) / buf_gain;
    v_out = dac_output(code) + extra_offset;
    zs[BUFFER][0] = v_out - zb[BUFFER][0] * v_dac;
    vout = v_out;
  end

  // one step of a section, transposed direct form II
  function automatic real section_step(input int section, input int n, input real x);
    real y;
    y = zb[section][0] * x + zs[section][0];
    for (int i = 0; i < n; i++)
      zs[section][i] = zb[section][i + 1] * x - za[section][i + 1] * y + zs[section][i + 1];
    return y;
  endfunction

  // analog chain
  always #(STEP_PS) begin
    i_in = section_step(PD, 4, iph);
    v_t = section_step(STAGE, 2, i_in);
    v_conv = section_step(CONV, 1, v_t);
    v_heat = section_step(THERMAL, 1, v_conv);

    // The DAC and the offset act on the converter's collectors, so they reach the output
    // through the buffer's pole. Both are given as OUTP - OUTN, hence the division. Their
    // levels come from operating points, which already hold the devices' own heating.
    v_dac = v_heat + (dac_output(code) + extra_offset) / buf_gain;
    v_out = section_step(BUFFER, 1, v_dac);

    vout = v_out;
  end

  // comparator, an offset and a decision held until the next strobe
  always_ff @(posedge strobe)
    dec <= (vout + cmp_offset > 0.0);

endmodule
