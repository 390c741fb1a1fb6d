* kutani: the IP. 2.34 to 2.46 GHz fractional-N synthesizer, SKY130, 1.8 V, 100 MHz reference.
*
*  ref --> pfd --up/dn--> cp --> lf --vctl--> vco ==outp==> div2 --ck/ck2--> mmd --div--> pfd, logic
*                                               \==outn==> buf --> clk_out (200 fF clock tree)
*  bias: ib_cp (pump reference k vdd / R), ib_vco (VCO tail), vpre (vctl presets)
*  cdac: the MASH-error cancellation DAC beside the pump, its charge into cpout (tref from the pump,
*        div and ck2 from the dividers, its row and column thermometers from the logic)
*
* Ports
*   vdd vss       analog supply and ground (every block)
*   ref           reference clock, full swing, after the chip's input inverter
*   pfd_rst_n     0 holds the PFD clear (wake, DR-1)
*   div_rst_n     0 holds the divider; released through a flip-flop on the /2 clock (DR-8)
*   bias_en vco_en cp_en   block enables from the logic's reference side and sequencer
*   pre psel0 psel1        preset: pre = 1 ties vctl's filter input to vpre, psel picks 0.7/0.9/1.1 V
*   b0..b3        VCO band (b3 = MSB; code 15 is the highest band)
*   trim0..trim4  pump current trim (trim4 = MSB): Icp = 3.125 uA x (16 + code)
*   p0..p2        modulus - 8 from the MASH (p0 = LSB)
*   dac_en        the cancellation DAC's enable (the logic drives it with cp_en)
*   dr0..dr6      the DAC's row thermometer from the MASH's register: dr_i = (m > i), u = q + 32 = 8 m + l
*   dc0..dc6      the DAC's column thermometer: dc_j = (l > j); set with p by div's rising edge, settled by 2.45 ns after it
*   clk_out       the ADC's sampling clock (the buffer drives the 200 fF tree outside this cell)
*   div           divided clock: the logic's clock and the PFD's second input
*   vctl          the VCO's control node (observation only)
* Logic outputs reach these ports through kit cells (sky130_fd_sc_hd) outside this cell.

.subckt kutani vdd vss ref pfd_rst_n div_rst_n bias_en vco_en cp_en pre psel0 psel1
+ b0 b1 b2 b3 trim0 trim1 trim2 trim3 trim4 p0 p1 p2
+ dac_en dr0 dr1 dr2 dr3 dr4 dr5 dr6 dc0 dc1 dc2 dc3 dc4 dc5 dc6 clk_out div vctl
xbias vdd vss bias_en ib_cp ib_vco psel0 psel1 vpre bias
xpfd  vdd vss pfd_rst_n ref div up upb dn dnb pfd
xcp   vdd vss up upb dn dnb ib_cp cp_en pre vpre trim0 trim1 trim2 trim3 trim4 cpout cp_tref cp
xlf   cpout vctl vss lf
xvco  vdd vss vco_en ib_vco vctl b0 b1 b2 b3 outp outn vco
xdiv2 vdd vss vco_en outp ck ck2 div2
xmmd  vdd vss div_rst_n ck2 ck p0 p1 p2 div mmd
xbuf  vdd vss vco_en outn clk_out buf
xcdac vdd vss cp_tref dac_en dr0 dr1 dr2 dr3 dr4 dr5 dr6 dc0 dc1 dc2 dc3 dc4 dc5 dc6 div ck2 cpout cdac
* Wire loads between blocks (estimates for a compact floor plan; removed once the top is drawn)
cw_div   div   vss 15f   $ about 150 um to the PFD and the logic's clock buffer
cw_cpout cpout vss 10f   $ pump to filter, about 100 um of wide metal
cw_vctl  vctl  vss 10f   $ filter to varactors, about 100 um
cw_ref   ref   vss 8f    $ input inverter to the PFD
* PFD to pump: the drawn PFD brings up/upb/dn/dnb to the middle of one edge; turned to face the pump's
* inputs 2 um away, the routes are about 38 um (up, upb) and 60 um (dn, dnb) at 0.1 fF/um (layout/pfd.tcl,
* layout/cp.tcl port positions); the wiring inside each drawn block comes with its extraction
cw_up    up    vss 4f
cw_upb   upb   vss 4f
cw_dn    dn    vss 6f
cw_dnb   dnb   vss 6f
* The DAC beside the pump, on the far side from the PFD (its out and tref lines short); the logic's
* thermometer and enable lines enter at the IP's edge next to p0..p2 and run about 120 um to the DAC,
* minimum-width metal 2 at about 0.1 fF/um; ck2 and div branch from their routes to the mmd
cw_dacout cpout vss 3f    $ DAC out to the pump's output node, about 30 um of wide metal
cw_tref  cp_tref vss 2f   $ the pump's trim-DAC gate line to the DAC's mirror, about 20 um
cw_ck2d  ck2   vss 6f     $ /2 clock branch to the DAC's timing chain, about 60 um
cw_divd  div   vss 6f     $ divided clock branch to the DAC, about 60 um (beside cw_div's route)
cw_den   dac_en vss 12f
cw_dr0   dr0   vss 12f
cw_dr1   dr1   vss 12f
cw_dr2   dr2   vss 12f
cw_dr3   dr3   vss 12f
cw_dr4   dr4   vss 12f
cw_dr5   dr5   vss 12f
cw_dr6   dr6   vss 12f
cw_dc0   dc0   vss 12f
cw_dc1   dc1   vss 12f
cw_dc2   dc2   vss 12f
cw_dc3   dc3   vss 12f
cw_dc4   dc4   vss 12f
cw_dc5   dc5   vss 12f
cw_dc6   dc6   vss 12f
.ends kutani
