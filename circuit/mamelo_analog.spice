* Mamelo analog level: every block at transistor level, logic side at vddd
.subckt mamelo_analog vdd vddd vss iin iout trim4 trim3 trim2 trim1 trim0
+ cal_en ramp_rst cmp bias_ok

* bias and trim
Xptat vdd vddd vss cal_en_h iref icas ithr icmp bias_ok ok ptat
Xdac vdd vss iref b4 b3 b2 b1 b0 bb4 bb3 bb2 bb1 bb0 i01 i02 i03 id iu filt_b ok dac

* filter core and its bias
Xcore vss vl iin c1 co i01 i02 i03 n1 n2 xh cta cf xl crep biquad_core
Xcorebias vdd vss iout id iu icas cal_en_h ok filt_b icopy vl c1 co cta cf n1 n2 biquad_bias

* calibration ramp and comparator
Xcalramp vdd vss icopy ithr crep ramp_rst_h cal_en_h vramp vthr calramp
Xcomparator vdd vddd vss vramp vthr icmp cal_en_h cmp comparator

* level shifters from the logic
Xlvl4 vdd vddd vss trim4 b4 bb4 lvlup
Xlvl3 vdd vddd vss trim3 b3 bb3 lvlup
Xlvl2 vdd vddd vss trim2 b2 bb2 lvlup
Xlvl1 vdd vddd vss trim1 b1 bb1 lvlup
Xlvl0 vdd vddd vss trim0 b0 bb0 lvlup
Xlvlen vdd vddd vss cal_en cal_en_h cal_en_hb lvlup
Xlvlrst vdd vddd vss ramp_rst ramp_rst_h ramp_rst_hb lvlup

* wire estimates between blocks
Cw_iref iref vss 20f
Cw_icas icas vss 30f
Cw_ithr ithr vss 30f
Cw_icmp icmp vss 20f
Cw_i01 i01 vss 30f
Cw_i02 i02 vss 30f
Cw_i03 i03 vss 30f
Cw_id id vss 30f
Cw_iu iu vss 30f
Cw_icopy icopy vss 20f
Cw_crep crep vss 20f
Cw_c1 c1 vss 10f
Cw_co co vss 10f
Cw_cta cta vss 5f
Cw_cf cf vss 5f
Cw_vthr vthr vss 10f
Cw_cal_en_h cal_en_h vss 40f
Cw_ok ok vss 20f
Cw_filt_b filt_b vss 20f
Cw_ramp_rst_h ramp_rst_h vss 10f
Cw_b4 b4 vss 10f
Cw_b3 b3 vss 10f
Cw_b2 b2 vss 10f
Cw_b1 b1 vss 10f
Cw_b0 b0 vss 10f
Cw_bb4 bb4 vss 10f
Cw_bb3 bb3 vss 10f
Cw_bb2 bb2 vss 10f
Cw_bb1 bb1 vss 10f
Cw_bb0 bb0 vss 10f
.ends mamelo_analog
