* A test input of tests/test_datasheet.py (written for it): a small top cell with a port comment block.
*
* Ports
*   vdd vss       supply and ground
*   ref           reference clock
*   b0..b2        band (b2 = MSB)
*   out           output clock
* A plain comment line ends the block.

.subckt kutani vdd vss ref b0 b1
+ b2 out
xa vdd vss ref out a
.ends kutani
