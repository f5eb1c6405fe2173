PTAT loop gain at the mirror gates

* The loop is broken between the diode node (gout) and the gate line of every
* other mirror device (gin). We take the loop gain as v(gout)/v(gin), which
* is positive at dc because the delta-VBE loop is regenerative. The block file
* is included for ptat_core, which the tool does not list as a cell.

.include $ROOT/circuit/ptat.spice

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Xcore vdd vddd 0 vdd iref icas ithr icmp bias_ok ok gin gout ptat_core

* next-stage loads
XMIREF iref iref 0 0 sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMICAS icas icas 0 0 sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMICMP icmp icmp 0 0 sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Vthr ithr 0 0.9

* loop break
* The operating point is found with the break closed (small L and C), since
* the pseudo-transient start needs gin to follow gout. The injection source
* then takes the gate voltage as its dc value before L and C are opened.
Lbreak gout gin 1p
Cbreak gin inject 1f
Vinject inject 0 dc 0 ac 1

.options method=gear reltol=1e-4

.control
optran 0 0 0 20n 40u 0
op
let gate_dc = v(gin)
alter @Vinject[dc] = gate_dc
alter Lbreak 1G
alter Cbreak 1
ac dec 20 1k 10G
let loop_db = db(v(gout)/v(gin))
meas ac peak_gain_db max loop_db
meas ac dc_gain_db find loop_db at=1e3
.endc

.end
