* Analog core of handoff-mirror

.subckt mirror_analog VDD VDDL VSS RSS VIN OUT RANGE PRE FAST EN ALM
+ A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11
+ B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11

* range, precharge and mode lines to 5 V
xrange_shift VDD VDDL VSS RANGE RNG RNGB level_shift
xpre_shift VDD VDDL VSS PRE PRE5 PRE5B level_shift
xfast_shift VDD VDDL VSS FAST FAST5 FAST5B level_shift
xen_shift VDD VDDL VSS EN EN5 EN5B level_shift

* bias and V-I converter
xbias VDD VSS RNG RNGB IB_VI IB_IN IB_OUT IB_CAL IB_STD VDREF VTREF EN5 EN5B bias_gen
xvi VDD VSS VIN RTOP G IB_VI RNG RNGB EN5 EN5B vi_amp
xset RTOP RSS VSS RNG set_res

* drain regulation of IN, OUT and CAL
* OUT and CAL take NIN as their reference through filters of their own, so that only the OUT regulator's
* offset stands between NOUT and NIN, and NIN's step at a slot change is averaged out.
xreg_in VDD VSS NIN NIN RTOP VDREF IB_IN RNG RNGB EN5 cascode_reg
xref_out VDD VSS NIN NREF_OUT ref_filter
xreg_out VDD VSS NOUT NOUT OUT NREF_OUT IB_OUT RNG RNGB GC_OUT IB_ALARM EN5 cascode_out
xref_cal VDD VSS NIN NREF_CAL ref_filter
xreg_cal VDD VSS NCAL NCAL CALH NREF_CAL IB_CAL RNG RNGB EN5 cascode_reg

* output alarm
* Once OUT comes within about 0.3 V of NOUT, a copy of the output cascode on the same gate takes the legs'
* current from NOUT to VSS, and ALM rises when that current passes the detector's own unit current.
xalarm VDD VDDL VSS NOUT OUT GC_OUT IB_ALARM EN5 EN5B ALM out_alarm

* standard leg reference and park switch
xstd VDD VSS STDS STDD CALH VTREF VDREF IB_STD PRE5
+ GHOLD0 GHOLD1 GHOLD2 GHOLD3 GHOLD4 GHOLD5 GHOLD6 GHOLD7 GHOLD8 GHOLD9 GHOLD10 GHOLD11 RNG TRK FAST5 EN5 TRKG std_ref

* drawn core
xarray VDD VSS G NIN NOUT NCAL CALH STDS STDD
+ S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11
+ H0 H1 H2 H3 H4 H5 H6 H7 H8 H9 H10 H11
+ GIN0 GIN1 GIN2 GIN3 GIN4 GIN5 GIN6 GIN7 GIN8 GIN9 GIN10 GIN11
+ GCAL0 GCAL1 GCAL2 GCAL3 GCAL4 GCAL5 GCAL6 GCAL7 GCAL8 GCAL9 GCAL10 GCAL11
+ GOUT0 GOUT1 GOUT2 GOUT3 GOUT4 GOUT5 GOUT6 GOUT7 GOUT8 GOUT9 GOUT10 GOUT11
+ GHOLD0 GHOLD1 GHOLD2 GHOLD3 GHOLD4 GHOLD5 GHOLD6 GHOLD7 GHOLD8 GHOLD9 GHOLD10 GHOLD11
+ GDUM0 GDUM1 GDUM2 GDUM3 GDUM4 GDUM5 GDUM6 GDUM7 GDUM8 GDUM9 GDUM10 GDUM11 leg_array

* leg control and trim
xleg0 VDD VDDL VSS A0 B0 S0 H0 GIN0 GCAL0 GOUT0 GHOLD0 GDUM0 TRACK5 FAST5B TRK RNG EN5 leg_unit
xleg1 VDD VDDL VSS A1 B1 S1 H1 GIN1 GCAL1 GOUT1 GHOLD1 GDUM1 TRACK5 FAST5B TRK RNG EN5 leg_unit
xleg2 VDD VDDL VSS A2 B2 S2 H2 GIN2 GCAL2 GOUT2 GHOLD2 GDUM2 TRACK5 FAST5B TRK RNG EN5 leg_unit
xleg3 VDD VDDL VSS A3 B3 S3 H3 GIN3 GCAL3 GOUT3 GHOLD3 GDUM3 TRACK5 FAST5B TRK RNG EN5 leg_unit
xleg4 VDD VDDL VSS A4 B4 S4 H4 GIN4 GCAL4 GOUT4 GHOLD4 GDUM4 TRACK5 FAST5B TRK RNG EN5 leg_unit
xleg5 VDD VDDL VSS A5 B5 S5 H5 GIN5 GCAL5 GOUT5 GHOLD5 GDUM5 TRACK5 FAST5B TRK RNG EN5 leg_unit
xleg6 VDD VDDL VSS A6 B6 S6 H6 GIN6 GCAL6 GOUT6 GHOLD6 GDUM6 TRACK5 FAST5B TRK RNG EN5 leg_unit
xleg7 VDD VDDL VSS A7 B7 S7 H7 GIN7 GCAL7 GOUT7 GHOLD7 GDUM7 TRACK5 FAST5B TRK RNG EN5 leg_unit
xleg8 VDD VDDL VSS A8 B8 S8 H8 GIN8 GCAL8 GOUT8 GHOLD8 GDUM8 TRACK5 FAST5B TRK RNG EN5 leg_unit
xleg9 VDD VDDL VSS A9 B9 S9 H9 GIN9 GCAL9 GOUT9 GHOLD9 GDUM9 TRACK5 FAST5B TRK RNG EN5 leg_unit
xleg10 VDD VDDL VSS A10 B10 S10 H10 GIN10 GCAL10 GOUT10 GHOLD10 GDUM10 TRACK5 FAST5B TRK RNG EN5 leg_unit
xleg11 VDD VDDL VSS A11 B11 S11 H11 GIN11 GCAL11 GOUT11 GHOLD11 GDUM11 TRACK5 FAST5B TRK RNG EN5 leg_unit

* estimated wire loads outside the drawn array
* The array's own wiring comes from its extraction; these are the routes from the array to the blocks around it.
cw_g G VSS 0.2p
cw_nin NIN VSS 0.1p
cw_nout NOUT VSS 0.1p
cw_ncal NCAL VSS 0.1p
cw_calh CALH VSS 0.1p
cw_rtop RTOP VSS 0.1p
cw_gc_out GC_OUT VSS 20f
cw_h0 H0 VSS 30f
cw_h1 H1 VSS 30f
cw_h2 H2 VSS 30f
cw_h3 H3 VSS 30f
cw_h4 H4 VSS 30f
cw_h5 H5 VSS 30f
cw_h6 H6 VSS 30f
cw_h7 H7 VSS 30f
cw_h8 H8 VSS 30f
cw_h9 H9 VSS 30f
cw_h10 H10 VSS 30f
cw_h11 H11 VSS 30f
cw_in0 GIN0 VSS 20f
cw_in1 GIN1 VSS 20f
cw_in2 GIN2 VSS 20f
cw_in3 GIN3 VSS 20f
cw_in4 GIN4 VSS 20f
cw_in5 GIN5 VSS 20f
cw_in6 GIN6 VSS 20f
cw_in7 GIN7 VSS 20f
cw_in8 GIN8 VSS 20f
cw_in9 GIN9 VSS 20f
cw_in10 GIN10 VSS 20f
cw_in11 GIN11 VSS 20f
cw_cal0 GCAL0 VSS 20f
cw_cal1 GCAL1 VSS 20f
cw_cal2 GCAL2 VSS 20f
cw_cal3 GCAL3 VSS 20f
cw_cal4 GCAL4 VSS 20f
cw_cal5 GCAL5 VSS 20f
cw_cal6 GCAL6 VSS 20f
cw_cal7 GCAL7 VSS 20f
cw_cal8 GCAL8 VSS 20f
cw_cal9 GCAL9 VSS 20f
cw_cal10 GCAL10 VSS 20f
cw_cal11 GCAL11 VSS 20f
cw_out0 GOUT0 VSS 20f
cw_out1 GOUT1 VSS 20f
cw_out2 GOUT2 VSS 20f
cw_out3 GOUT3 VSS 20f
cw_out4 GOUT4 VSS 20f
cw_out5 GOUT5 VSS 20f
cw_out6 GOUT6 VSS 20f
cw_out7 GOUT7 VSS 20f
cw_out8 GOUT8 VSS 20f
cw_out9 GOUT9 VSS 20f
cw_out10 GOUT10 VSS 20f
cw_out11 GOUT11 VSS 20f
cw_hold0 GHOLD0 VSS 20f
cw_hold1 GHOLD1 VSS 20f
cw_hold2 GHOLD2 VSS 20f
cw_hold3 GHOLD3 VSS 20f
cw_hold4 GHOLD4 VSS 20f
cw_hold5 GHOLD5 VSS 20f
cw_hold6 GHOLD6 VSS 20f
cw_hold7 GHOLD7 VSS 20f
cw_hold8 GHOLD8 VSS 20f
cw_hold9 GHOLD9 VSS 20f
cw_hold10 GHOLD10 VSS 20f
cw_hold11 GHOLD11 VSS 20f

* drain reference clamp
* At high leg current VDREF follows the common gate, so each leg keeps its saturation margin at ff, 125 C
* and 120 % of full scale with the set resistor low. It stands last, so that the mismatch draws of the
* devices above stay those of the circuit without it.
xdref VDD VSS G VDREF dref_clamp

* offset store of the hold-voltage follower
* While PRE is high the follower's gate TRKG sits on TRK and the store takes V(TRK) - V(CALH); after PRE falls
* the store stands between TRK and TRKG, so TRK follows CALH without the follower's offset until FAST falls.
* The slow-mode capacitors follow TRK on TRACK5, which is FAST without PRE, so that none of them loads the
* follower while the store takes its sample. It stands last for the same reason as the clamp.
xstore VDD VSS CALH TRK TRKG PRE5 PRE5B FAST5B TRACK5 follower_store
.ends mirror_analog
