* lf: passive third-order loop filter, pump output (in) to VCO control (vctl).
*
*   in --+-- C2 -- vss          C2 shunts the pump's pulses: second pole near 6 fc
*        +-- R1 -- C1 -- vss    R1 C1 zero at fc/5: phase lead at fc
*        +-- R3 --+-- vctl      R3 C3 third pole near 15 fc: reference spur attenuation
*                 +-- C3 -- vss (with the VCO's control-node load)
*
* Designed for fc = 500 kHz with Icp x Kvco = 100 uA x 60 MHz/V and N = 24 (total ratio 2 x 12):
*   open-loop gain G(s) = Icp Kvco Z(s) / (N s), Z the transimpedance from in to vctl.
*   R1 C1 = 1.61 us: zero at 99 kHz = fc/5.  R1 C1 C2 / (C1 + C2): pole at 3.07 MHz = 6.1 fc.
*   R3 C3 (2.0 pF in all): pole at 7.4 MHz = 15 fc.  Closed form: fc = 500 kHz, phase margin 61.6 deg.
* Resistors are res_high_po of width 1 um, the width of the bias cell's pump reference, so Icp x R1
* ignores the resistor corner; body terminals to vss. Capacitors are cap_mim_m3_1, 2.00 fF/um2 plus
* 0.15 fF/um of edge at typical; C1 is 66 units of 30 x 30 um.
* C3 here is 0.97 pF, sized for 2.0 pF in all with the VCO's measured load of 1.03 pF at 0.9 V, typical
* (bench vco, schematic, the VCO with AC-coupled varactor sections; 0.58 to 1.54 pF over 0.5..1.3 V and
* the corners, 0.87 slow and 1.14 fast at 0.9 V). Benches add the VCO's load.
*
* Elements simulated one by one at the sign-off corners (R at DC, C at 10 kHz):
*            R1 kOhm  R3 kOhm  C1 pF  C2 pF  C3 pF
*   typical   13.41    10.71   120.0  4.01   0.97
*   slow      16.00    12.78   134.6  4.50   1.09     (res and cap high, 125 C)
*   fast      11.24     8.98   106.1  3.55   0.86     (res and cap low, -40 C)
* Open loop from the simulated transimpedance (bench pfd: fc_khz, pm_deg) at the nominal 100 uA:
*   typical 500 kHz 61.5 deg, slow 567 kHz 57.3 deg, fast 438 kHz 61.5 deg. With Icp x R1 held by the
*   bias cell (Icp = 100 uA x 13.41 kOhm / R1, closed form from the values above): slow 486 kHz
*   59.4 deg, fast 514 kHz 62.0 deg. A VCO load of 0.3 or 0.8 pF in place of 0.5 moves the typical
*   margin by +0.7 or -1.1 deg.

.subckt lf in vctl vss
xc2 in vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 m=2   $ C2 = 4.0 pF (C1/30): pole at 6 fc with R1, shunts the pump's pulses
xr1 in n1 vss sky130_fd_pr__res_high_po w=1 l=40.1       $ R1 = 13.4 kOhm: sets fc with Icp Kvco / N
xc1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=66     $ C1 = 120 pF: zero R1 C1 at fc/5 (99 kHz)
xr3 in vctl vss sky130_fd_pr__res_high_po w=1 l=31.8     $ R3 = 10.7 kOhm: third pole at 15 fc with C3
xc3 vctl vss sky130_fd_pr__cap_mim_m3_1 w=21.9 l=21.9     $ C3 = 0.97 pF, plus the VCO's load (1.03 pF at 0.9 V, typical) = 2.0 pF
.ends lf
