# Eye measurement judged the held level after the data

The first system run at tt reported two bit errors and an eye of -1.9 %, while the output was plainly
open (ones no lower than 44.8 mV, zeros no higher than 2.1 mV). The measurement took the last two
pattern periods of the record, but the record runs 0.26 ns past the end of the PRBS7 source, which
then holds its last bit. Those held bits were compared with the pattern's next bits. The
measurement now takes the number of periods sent, judges the last two of them, and searches the
latency within 5 UI so that the held part is never read. A test with a long held tail covers it.
The same record then gives an 89.5 % eye with no errors.
