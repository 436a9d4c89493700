* itia: shunt-feedback input stage and its full-scale DC replica

.subckt itia in t ref lt f fb fr fbr vcc gnd ih vcas

* cascode half of the gain stage
* Every device on IN is a unit of Nx=1 at about 0.5 mA.
* Twelve units rather than sixteen run at a higher density for less capacitance on IN.
xq1a c1 in gnd gnd npn13G2 Nx=1
xq1b c1 in gnd gnd npn13G2 Nx=1
xq1c c1 in gnd gnd npn13G2 Nx=1
xq1d c1 in gnd gnd npn13G2 Nx=1
xq2a t vcas c1 gnd npn13G2 Nx=1   $ four units at Q1's density
xq2b t vcas c1 gnd npn13G2 Nx=1
xq2c t vcas c1 gnd npn13G2 Nx=1
xq2d t vcas c1 gnd npn13G2 Nx=1

* common-emitter half on the tap
* Four CE units against four cascode units. With eight the Miller charge held the stage to
* 20 GHz at ss_hot, with none on the tap the loop peaks.
xq3a tap in gnd gnd npn13G2 Nx=1
xq3b tap in gnd gnd npn13G2 Nx=1
xq4a tap in gnd gnd npn13G2 Nx=1
xq4b tap in gnd gnd npn13G2 Nx=1

* shared load
* Each load is four bars, as is each of the replica's, so that stage and replica share one
* common-centroid resistor row.
* RL1 carries the whole gain current, 7.5 mA at ff_hot, so its bars are 2 um wide to stay under
* the 1.2 mA per um that rppd allows.
xrl1a lt t gnd rppd w=2u l=5.04u   $ 172 ohm for four, sets the gain current to H/RL1
xrl1b lt t gnd rppd w=2u l=5.04u
xrl1c lt t gnd rppd w=2u l=5.04u
xrl1d lt t gnd rppd w=2u l=5.04u
xrl2a t tap gnd rppd w=1u l=3.12u   $ 214 ohm for four, tap window with half the gain current
xrl2b t tap gnd rppd w=1u l=3.12u
xrl2c t tap gnd rppd w=1u l=3.12u
xrl2d t tap gnd rppd w=1u l=3.12u
* The tap bypass lets the tap follow T above a few GHz. Without it the CE pair's collector pole
* at the tap and its Miller charge cut the bandwidth.
xctap t tap cap_cmim w=20u l=20u   $ 0.6 pF, 1 pF adds 0.2 dB of peaking for 0.3 GHz
* A resistor from the tap to ground adds about 0.6 mA through RL2, which keeps the tap drop
* inside 0.45 to 0.75 V over corners, where a drop proportional to the headroom alone would
* overrun the window at ff_hot. Its current falls as the tap falls at the fast hot corner, where
* a fixed sink would push the drop up. It also conducts while VCC ramps with IREF still off, and
* holds the CE pair's collector down then, which a mirror of IREF cannot.
xrtap tap gnd gnd rppd w=1u l=7.3u   $ 1.9 kohm

* feedforward
xq5a f in gnd gnd npn13G2 Nx=1
xq5b f in gnd gnd npn13G2 Nx=1
xq5c f in gnd gnd npn13G2 Nx=1
xq5d f in gnd gnd npn13G2 Nx=1

* feedback follower, its collector load and sink
xq6a c6 t f gnd npn13G2 Nx=1   $ four units for 2.5 mA with Q5's current
xq6b c6 t f gnd npn13G2 Nx=1
xq6c c6 t f gnd npn13G2 Nx=1
xq6d c6 t f gnd npn13G2 Nx=1
xrc6a vcc c6 gnd rppd w=1u l=2.93u   $ 200 ohm for four, about 0.6 H below VCC
xrc6b vcc c6 gnd rppd w=1u l=2.93u
xrc6c vcc c6 gnd rppd w=1u l=2.93u
xrc6d vcc c6 gnd rppd w=1u l=2.93u
xmf f ih gnd gnd sg13_hv_nmos w=20u l=0.5u ng=4 as=5.6p ad=4.2p ps=28u pd=21u   $ 5x ih

* feedback resistor
xrfa fb in gnd rppd w=0.5u l=2u   $ 290 ohm for four, sets the transimpedance
xrfb fb in gnd rppd w=0.5u l=2u
xrfc fb in gnd rppd w=0.5u l=2u
xrfd fb in gnd rppd w=0.5u l=2u
* A small capacitor across RF adds a lead to the loop and damps the peak near 12 GHz at tt and the
* fast corners, which closed the eye by overshoot. Together with Q5's Cbc it puts the feedback pole
* near 30 GHz. A larger one costs the bandwidth at ss_hot.
xcf in fb cap_cmim w=1.8u l=1.8u   $ 5.2 fF

* replica, a full copy of the stage without the tap bypass or the feedback capacitor
* Each replica device is four separate units like its counterpart, so that it averages four
* mismatch draws. With one unit for every four, its Vbe spread set most of the untrimmed offset.
xr1a c1r inr gnd gnd npn13G2 Nx=1   $ four units as Q1
xr1b c1r inr gnd gnd npn13G2 Nx=1
xr1c c1r inr gnd gnd npn13G2 Nx=1
xr1d c1r inr gnd gnd npn13G2 Nx=1
xr2a ref vcas c1r gnd npn13G2 Nx=1   $ four units as Q2
xr2b ref vcas c1r gnd npn13G2 Nx=1
xr2c ref vcas c1r gnd npn13G2 Nx=1
xr2d ref vcas c1r gnd npn13G2 Nx=1
xr3a tapr inr gnd gnd npn13G2 Nx=1   $ stand for Q3 and Q4 together
xr3b tapr inr gnd gnd npn13G2 Nx=1
xr3c tapr inr gnd gnd npn13G2 Nx=1
xr3d tapr inr gnd gnd npn13G2 Nx=1
xr5a fr inr gnd gnd npn13G2 Nx=1   $ four units as Q5
xr5b fr inr gnd gnd npn13G2 Nx=1
xr5c fr inr gnd gnd npn13G2 Nx=1
xr5d fr inr gnd gnd npn13G2 Nx=1
xr6a c6r ref fr gnd npn13G2 Nx=1   $ four units as Q6
xr6b c6r ref fr gnd npn13G2 Nx=1
xr6c c6r ref fr gnd npn13G2 Nx=1
xr6d c6r ref fr gnd npn13G2 Nx=1
xrlr vcc ltr gnd rsil w=32u l=3.1u   $ 0.96 ohm, the inductor's series R
xrl1ra ltr ref gnd rppd w=2u l=5.04u   $ four bars as RL1
xrl1rb ltr ref gnd rppd w=2u l=5.04u
xrl1rc ltr ref gnd rppd w=2u l=5.04u
xrl1rd ltr ref gnd rppd w=2u l=5.04u
xrl2ra ref tapr gnd rppd w=1u l=3.12u   $ four bars as RL2
xrl2rb ref tapr gnd rppd w=1u l=3.12u
xrl2rc ref tapr gnd rppd w=1u l=3.12u
xrl2rd ref tapr gnd rppd w=1u l=3.12u
xrtapr tapr gnd gnd rppd w=1u l=7.3u   $ as the tap resistor
xrc6ra vcc c6r gnd rppd w=1u l=2.93u   $ four bars as RC6
xrc6rb vcc c6r gnd rppd w=1u l=2.93u
xrc6rc vcc c6r gnd rppd w=1u l=2.93u
xrc6rd vcc c6r gnd rppd w=1u l=2.93u
xmfr fr ih gnd gnd sg13_hv_nmos w=20u l=0.5u ng=4 as=5.6p ad=4.2p ps=28u pd=21u   $ 5x ih as the F sink
xrfra fbr inr gnd rppd w=0.5u l=2u   $ four bars as RF
xrfrb fbr inr gnd rppd w=0.5u l=2u
xrfrc fbr inr gnd rppd w=0.5u l=2u
xrfrd fbr inr gnd rppd w=0.5u l=2u

* headroom current input
xmh ih ih gnd gnd sg13_hv_nmos w=4u l=0.5u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
xcih ih gnd cap_cmim w=10u l=10u   $ 150 fF, quiets the sink gates

.ends itia
