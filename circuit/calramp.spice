* Mamelo calibration ramp and threshold
.subckt calramp vdd vss icopy ithr crep ramp_rst cal_en vramp vthr

* ramp enable, passes the copy of 2 IC1/100 onto Crep
XMen crep cal_en icopy vss sg13_hv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u

* Crep discharge, 2.9 pF from 1.1 V in well under the 200 ns reset
XMrst crep ramp_rst vss vss sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.7u ps=8.7u

* comparator feed, rppd stub against gate kickback onto Crep
XRramp crep vramp vss rppd w=1u l=4u b=0

* Rthr = 73 units of the rppd w=2u l=4u that makes Rptat (5 units), 14.6 x Rptat.
* The calibrated cutoff follows this ratio one for one. With C1 and C2 at 32
* and 16 units, 73 units put the search on code 15 at tt, 25 at slow_cold and
* 6 at fast_hot (extracted core), and the calibrated cutoffs of mismatch
* samples at slow_cold and fast_hot on either side of 10 MHz.
XRt001 ithr rt001 vss rppd w=2u l=4u b=0
XRt002 rt001 rt002 vss rppd w=2u l=4u b=0
XRt003 rt002 rt003 vss rppd w=2u l=4u b=0
XRt004 rt003 rt004 vss rppd w=2u l=4u b=0
XRt005 rt004 rt005 vss rppd w=2u l=4u b=0
XRt006 rt005 rt006 vss rppd w=2u l=4u b=0
XRt007 rt006 rt007 vss rppd w=2u l=4u b=0
XRt008 rt007 rt008 vss rppd w=2u l=4u b=0
XRt009 rt008 rt009 vss rppd w=2u l=4u b=0
XRt010 rt009 rt010 vss rppd w=2u l=4u b=0
XRt011 rt010 rt011 vss rppd w=2u l=4u b=0
XRt012 rt011 rt012 vss rppd w=2u l=4u b=0
XRt013 rt012 rt013 vss rppd w=2u l=4u b=0
XRt014 rt013 rt014 vss rppd w=2u l=4u b=0
XRt015 rt014 rt015 vss rppd w=2u l=4u b=0
XRt016 rt015 rt016 vss rppd w=2u l=4u b=0
XRt017 rt016 rt017 vss rppd w=2u l=4u b=0
XRt018 rt017 rt018 vss rppd w=2u l=4u b=0
XRt019 rt018 rt019 vss rppd w=2u l=4u b=0
XRt020 rt019 rt020 vss rppd w=2u l=4u b=0
XRt021 rt020 rt021 vss rppd w=2u l=4u b=0
XRt022 rt021 rt022 vss rppd w=2u l=4u b=0
XRt023 rt022 rt023 vss rppd w=2u l=4u b=0
XRt024 rt023 rt024 vss rppd w=2u l=4u b=0
XRt025 rt024 rt025 vss rppd w=2u l=4u b=0
XRt026 rt025 rt026 vss rppd w=2u l=4u b=0
XRt027 rt026 rt027 vss rppd w=2u l=4u b=0
XRt028 rt027 rt028 vss rppd w=2u l=4u b=0
XRt029 rt028 rt029 vss rppd w=2u l=4u b=0
XRt030 rt029 rt030 vss rppd w=2u l=4u b=0
XRt031 rt030 rt031 vss rppd w=2u l=4u b=0
XRt032 rt031 rt032 vss rppd w=2u l=4u b=0
XRt033 rt032 rt033 vss rppd w=2u l=4u b=0
XRt034 rt033 rt034 vss rppd w=2u l=4u b=0
XRt035 rt034 rt035 vss rppd w=2u l=4u b=0
XRt036 rt035 rt036 vss rppd w=2u l=4u b=0
XRt037 rt036 rt037 vss rppd w=2u l=4u b=0
XRt038 rt037 rt038 vss rppd w=2u l=4u b=0
XRt039 rt038 rt039 vss rppd w=2u l=4u b=0
XRt040 rt039 rt040 vss rppd w=2u l=4u b=0
XRt041 rt040 rt041 vss rppd w=2u l=4u b=0
XRt042 rt041 rt042 vss rppd w=2u l=4u b=0
XRt043 rt042 rt043 vss rppd w=2u l=4u b=0
XRt044 rt043 rt044 vss rppd w=2u l=4u b=0
XRt045 rt044 rt045 vss rppd w=2u l=4u b=0
XRt046 rt045 rt046 vss rppd w=2u l=4u b=0
XRt047 rt046 rt047 vss rppd w=2u l=4u b=0
XRt048 rt047 rt048 vss rppd w=2u l=4u b=0
XRt049 rt048 rt049 vss rppd w=2u l=4u b=0
XRt050 rt049 rt050 vss rppd w=2u l=4u b=0
XRt051 rt050 rt051 vss rppd w=2u l=4u b=0
XRt052 rt051 rt052 vss rppd w=2u l=4u b=0
XRt053 rt052 rt053 vss rppd w=2u l=4u b=0
XRt054 rt053 rt054 vss rppd w=2u l=4u b=0
XRt055 rt054 rt055 vss rppd w=2u l=4u b=0
XRt056 rt055 rt056 vss rppd w=2u l=4u b=0
XRt057 rt056 rt057 vss rppd w=2u l=4u b=0
XRt058 rt057 rt058 vss rppd w=2u l=4u b=0
XRt059 rt058 rt059 vss rppd w=2u l=4u b=0
XRt060 rt059 rt060 vss rppd w=2u l=4u b=0
XRt061 rt060 rt061 vss rppd w=2u l=4u b=0
XRt062 rt061 rt062 vss rppd w=2u l=4u b=0
XRt063 rt062 rt063 vss rppd w=2u l=4u b=0
XRt064 rt063 rt064 vss rppd w=2u l=4u b=0
XRt065 rt064 rt065 vss rppd w=2u l=4u b=0
XRt066 rt065 rt066 vss rppd w=2u l=4u b=0
XRt067 rt066 rt067 vss rppd w=2u l=4u b=0
XRt068 rt067 rt068 vss rppd w=2u l=4u b=0
XRt069 rt068 rt069 vss rppd w=2u l=4u b=0
XRt070 rt069 rt070 vss rppd w=2u l=4u b=0
XRt071 rt070 rt071 vss rppd w=2u l=4u b=0
XRt072 rt071 rt072 vss rppd w=2u l=4u b=0
XRt073 rt072 vss vss rppd w=2u l=4u b=0

* threshold tap, filtered against PTAT noise (45 kohm with 1.45 pF, 65 ns)
XRthr ithr vthr vss rppd w=1u l=4u b=0
XCthr vthr vss cap_cmim w=31.1u l=31.1u

* wire estimates
Cw_crep crep vss 10f
Cw_vramp vramp vss 5f
Cw_ithr ithr vss 10f
.ends calramp
