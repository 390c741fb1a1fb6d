* Kutani bench cpen: the pump's enable and preset release into the loop filter, and its ready time
*
* Two fixtures run side by side, each a bias cell, the PFD, the pump, the filter (blocks/lf.spice) and the
* VCO's control-node load (a kit capacitor of 1.03 pF, the load that the VCO bench measured at 0.9 V,
* typical, band 8, with the AC-coupled varactors of blocks/vco.spice), with a 0 V meter between the
* pump's output and the filter:
*   A (enable)  standby: cp_en = 0, the PFD held clear, the filter at vlev. cp_en rises at ten, the PFD is
*               released trdy later (between reference edges), as the logic's sequencer releases them.
*   P (preset)  cp_en = 1, pre = 1 (out tied to vpre, 9/18 vdd), the PFD held clear. pre falls at tpre,
*               the PFD is released trdy later.
* Both PFDs see the reference and a divided-clock stand-in, each a pulse source through 50 ohm into two kit
* inverters (the chip's input inverter, the logic's clock buffer), the divided edge lagging the reference
* edge by lag (the locked lag of the loop bench, about 1.2 ns): the loop is open, the VCO replaced by its
* load, so the filter sees the pump as the locked loop would.
* Two more pumps, each with its own bias cell, measure the ready times: out held at vlev by a source that
* meters it (their vpre pin on the same node, so the preset switch carries nothing), cp_en rising at ten
* with up (pump U) or dn (pump D) rising beside it through a kit inverter, and pre = 1 until tpre. From
* ten to tpre U's current is Iup alone (pre clears the bleed latch), D's -Idn; at tpre the latch sets
* (up is held on) and U's current becomes Iup - Ibleed. So ready_ns reads the up and down currents
* alone after cp_en, and pre_ready_ns what the filter then sees after pre falls.
* The table cpen_table.txt (run folder) has one row a time point:
*   time  v(outa)-v(n1a)  v(outp)-v(n1p)  i(vhu)  i(vhd)
* benches/cpen_post.py prints enable_excursion_mv, ready_ns, pre_excursion_mv and pre_ready_ns from it.
* Fixture A's pump is in standby at the transient's operating point (cp_en = 0, the PFD clear, the filter
* held at vlev by the initial conditions, out through the meter): the deck prints from that first point
* standby_leak_na (|current| that the tri-stated pump puts into out; 12 nA droops 120 pF by 10 mV in
* 100 us), standby_leak_signed_na (positive: out charged up) and standby_pump_mw (that pump's supply power,
* its reference current ib included).
.include ../blocks/bias.spice
.include ../blocks/pfd.spice
.include ../blocks/cp.spice
.include ../blocks/lf.spice

* trim code, vctl level, locked lag; cp_en's release, pre's release, the PFD's release after either
.param trim=16 vlev=0.9 lag=1.2n
.param ten=105n
.param tpre=295n
.param trdy=20n
.param t0v={vdd*(trim-2*floor(trim/2))} t1v={vdd*(floor(trim/2)-2*floor(trim/4))}
.param t2v={vdd*(floor(trim/4)-2*floor(trim/8))} t3v={vdd*(floor(trim/8)-2*floor(trim/16))}
.param t4v={vdd*(floor(trim/16)-2*floor(trim/32))}

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}

* ---- reference and divided-clock stand-in (100 MHz, 100 ps edges, 50 ohm, kit inverters) ----
vrefs refs 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rrefs refs refr 50
xrefi refr 0 0 vdd vdd refb sky130_fd_sc_hd__inv_2
xrefj refb 0 0 vdd vdd ref sky130_fd_sc_hd__inv_4
vdivs divs 0 pulse(0 {vdd} {1n+lag} 100p 100p 4.9n 10n)
rdivs divs divr 50
xdivi divr 0 0 vdd vdd divb sky130_fd_sc_hd__inv_2
xdivj divb 0 0 vdd vdd div sky130_fd_sc_hd__inv_4

* ---- static codes through kit inverters (each source holds the complement of its bit) ----
vt0 t0_n 0 {vdd-t0v}
xit0 t0_n 0 0 vdd vdd trim0 sky130_fd_sc_hd__inv_1
vt1 t1_n 0 {vdd-t1v}
xit1 t1_n 0 0 vdd vdd trim1 sky130_fd_sc_hd__inv_1
vt2 t2_n 0 {vdd-t2v}
xit2 t2_n 0 0 vdd vdd trim2 sky130_fd_sc_hd__inv_1
vt3 t3_n 0 {vdd-t3v}
xit3 t3_n 0 0 vdd vdd trim3 sky130_fd_sc_hd__inv_1
vt4 t4_n 0 {vdd-t4v}
xit4 t4_n 0 0 vdd vdd trim4 sky130_fd_sc_hd__inv_1
* bias enable on, preset select 1 (9/18 vdd)
vben ben_n 0 0
xiben ben_n 0 0 vdd vdd ben sky130_fd_sc_hd__inv_1
vps0 ps0_n 0 0
xips0 ps0_n 0 0 vdd vdd psel0 sky130_fd_sc_hd__inv_1
vps1 ps1_n 0 {vdd}
xips1 ps1_n 0 0 vdd vdd psel1 sky130_fd_sc_hd__inv_1

* ---- releases through kit inverters: cp_en at ten, pre at tpre, each fixture's PFD trdy later ----
ven en_n 0 pwl(0 {vdd} {ten} {vdd} {ten+100p} 0)
xien en_n 0 0 vdd vdd cpen sky130_fd_sc_hd__inv_1
xienb cpen 0 0 vdd vdd cpenb sky130_fd_sc_hd__inv_1
vpr pre_n 0 pwl(0 0 {tpre} 0 {tpre+100p} {vdd})
xipr pre_n 0 0 vdd vdd prep sky130_fd_sc_hd__inv_1
vrsa rsta_s 0 pwl(0 {vdd} {ten+trdy} {vdd} {ten+trdy+100p} 0)
xirsa rsta_s 0 0 vdd vdd rsta_n sky130_fd_sc_hd__inv_1
vrsp rstp_s 0 pwl(0 {vdd} {tpre+trdy} {vdd} {tpre+trdy+100p} 0)
xirsp rstp_s 0 0 vdd vdd rstp_n sky130_fd_sc_hd__inv_1
* constant levels through kit inverters: on (cp_en of P, the held pumps' idle complements), off (pre of A)
von on_n 0 0
xion on_n 0 0 vdd vdd on sky130_fd_sc_hd__inv_1
voff off_n 0 {vdd}
xioff off_n 0 0 vdd vdd off sky130_fd_sc_hd__inv_1

* ---- fixture A: enable release ----
xbiasa vdd 0 ben iba ibva psel0 psel1 vprea bias
xvlda ibva ibva vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 mult=4 m=4 ad=2.9 as=2.9 pd=20.6 ps=20.6   $ the VCO's reference diode
xpfda vdd 0 rsta_n ref div upa upba dna dnba pfd
xcpa vdda 0 upa upba dna dnba iba cpen off vprea trim0 trim1 trim2 trim3 trim4 outa trefa cp
vma outa ina 0
xlfa ina vctla 0 lf
xvca vctla 0 sky130_fd_pr__cap_mim_m3_1 w=22.55 l=22.55     $ the VCO's control-node load, 1.03 pF (2.0 fF/um2, 0.15 fF/um)

* ---- fixture P: preset release ----
xbiasp vdd 0 ben ibp ibvp psel0 psel1 vprep bias
xvldp ibvp ibvp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 mult=4 m=4 ad=2.9 as=2.9 pd=20.6 ps=20.6   $ the VCO's reference diode
xpfdp vdd 0 rstp_n ref div upp upbp dnp dnbp pfd
xcpp vdd 0 upp upbp dnp dnbp ibp on prep vprep trim0 trim1 trim2 trim3 trim4 outp trefp cp
vmp outp inp 0
xlfp inp vctlp 0 lf
xvcp vctlp 0 sky130_fd_pr__cap_mim_m3_1 w=22.55 l=22.55     $ the VCO's control-node load, 1.03 pF (2.0 fF/um2, 0.15 fF/um)

* ---- held pumps for the ready times: out and vpre held at vlev by the metering source ----
xbu vdd 0 ben ibu ibvu psel0 psel1 vpru bias
xcu vdd 0 cpen cpenb off on ibu cpen prep ou trim0 trim1 trim2 trim3 trim4 ou trefu cp
vhu ou 0 {vlev}
xbd vdd 0 ben ibd ibvd psel0 psel1 vprd bias
xcd vdd 0 off on cpen cpenb ibd cpen prep od trim0 trim1 trim2 trim3 trim4 od trefd cp
vhd od 0 {vlev}

* Fixture A starts with its filter at vlev (out follows through the meter); P's filter follows vpre
* through the preset switch.
.ic v(ina)={vlev} v(xlfa.n1)={vlev} v(vctla)={vlev}
* Gear integration: the trapezoidal rule rings in the current of a source that holds a node (bench cp)
.option method=gear reltol=1e-3
.save v(outa) v(xlfa.n1) v(outp) v(xlfp.n1) i(vhu) i(vhd) i(vma) i(vdda) v(vdda)

.control
set num_threads=1
* 1.5 us: the 1 us after tpre and 200 ns to settle
tran 10p 1.5u 0 200p
let xa = v(outa) - v(xlfa.n1)
let xp = v(outp) - v(xlfp.n1)
let iu = i(vhu)
let id = i(vhd)
set wr_singlescale
set wr_vecnames
wrdata cpen_table.txt xa xp iu id
* standby figures from the transient's operating point (its first point: every source at its start)
let leak = i(vma)[0]
let leak_na = abs(leak)*1e9
let leak_signed_na = leak*1e9
let pmw = -i(vdda)[0]*v(vdda)[0]*1e3
echo "standby_leak_na = $&leak_na"
echo "standby_leak_signed_na = $&leak_signed_na"
echo "standby_pump_mw = $&pmw"
rusage all
.endc

.end
