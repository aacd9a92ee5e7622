Hold-node leakage and droop in the slow mode
.param hirange = 1 slow = 1
.csparam hirange = {hirange}

* ngspice puts gmin across every junction, and its default of 1e-12 S passes about as much current at 1 V
* as the junctions of the hold node leak at 27 C, so this deck lowers it.
.option gmin=1e-15
* rshunt (10 fA at 1 V) gives the node between slow_hold's open switches a path to ground, and the extra
* operating-point iterations keep every op off the transient fallback, which leaves nA at the hold node.
.option rshunt=1e14 itl1=2000

* supplies and range
vdd vdd 0 {vdd}
vrng rng_src 0 {hirange * vdd}
rrng rng_src rng 1k
vrngb rngb_src 0 {(1 - hirange) * vdd}
rrngb rngb_src rngb 1k

* bias
xbias vdd 0 rng rngb ib_vi ib_in ib_out ib_cal ib_std vdref vtref vdd 0 bias_gen

* V-I converter at full scale, input through its source resistance
vvin vin_src 0 dc 1.0
rvin vin_src vin 1k
xvi vdd 0 vin rtop g ib_vi rng rngb vdd 0 vi_amp
xrset rtop 0 0 rng set_res
vmin nin_arr nin 0
xregin vdd 0 nin nin rtop vdref ib_in rng rngb vdd cascode_reg
* wire load of the common gate outside the array, as in mirror_analog
cwire g 0 0.2p

* legs: leg 0 at the input, leg 1 calibrated and then held at the output, leg 2 under calibration while
* leg 1 holds, the rest at the output with their trims at V_TREF
xlegs vdd 0 g nin_arr nout_arr ncal_arr calh stds stdd_arr s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11
+ vtref h1 h2 vtref vtref vtref vtref vtref vtref vtref vtref vtref
+ 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd gcal1 gcal2 vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd gout1 gout2 0 0 0 0 0 0 0 0 0
+ 0 ghold1 ghold2 0 0 0 0 0 0 0 0 0
+ vdd gdum1 gdum2 vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ leg_array
xtrim0 s0 vtref 0 rng vdd leg_trim
xtrim1 s1 h1 0 rng vdd leg_trim
xtrim2 s2 h2 0 rng vdd leg_trim
xtrim3 s3 vtref 0 rng vdd leg_trim
xtrim4 s4 vtref 0 rng vdd leg_trim
xtrim5 s5 vtref 0 rng vdd leg_trim
xtrim6 s6 vtref 0 rng vdd leg_trim
xtrim7 s7 vtref 0 rng vdd leg_trim
xtrim8 s8 vtref 0 rng vdd leg_trim
xtrim9 s9 vtref 0 rng vdd leg_trim
xtrim10 s10 vtref 0 rng vdd leg_trim
xtrim11 s11 vtref 0 rng vdd leg_trim

* slow-mode capacitor of leg 1, joined to H1 in the slow mode
xslow1 h1 0 fast fastb ghold1 trk slow_hold
vfast fast 0 {(1 - slow) * vdd}
vfastb fastb 0 {slow * vdd}

* floating bottom plate of leg 1's RANGE capacitor, held by the control script in the leakage run
vhb hb_force 0 dc 0
rhb hb_force xtrim1.hb 1e12

* output regulator and its load
vmout nout_arr nout 0
xrefout vdd 0 nin nref_out ref_filter
xregout vdd 0 nout nout out nref_out ib_out rng rngb gc_out ib_alarm vdd cascode_out
rload out 0 500
cload out 0 100p

* drain lines of legs 1 and 2, set by the control script
vgcal1 gcal1 0 dc 0
vgout1 gout1 0 dc {vdd}
vgcal2 gcal2 0 dc {vdd}
vgout2 gout2 0 dc 0

* hold lines, leg 1 closed and leg 2 open while leg 1 is calibrated
vghold1 ghold1 0 dc {vdd}
vgdum1 gdum1 0 dc 0
vghold2 ghold2 0 dc 0
vgdum2 gdum2 0 dc {vdd}

* hold node of leg 1 forced for the leakage and gain runs, open otherwise
vforce force 0 dc 0 ac 1
rforce force h1 1e12

* hold node of leg 2, at V_TREF while leg 1 is calibrated and forced while leg 1 holds
rpark2 vtref h2 1
vforce2 force2 0 dc 0
rforce2 force2 h2 1e12

* standard leg, CALH sink and park switch
vmstd stdd_arr stdd 0
xstd vdd 0 stds stdd calh vtref vdref ib_std 0 0 ghold1 ghold2 0 0 0 0 0 0 0 0 0 rng trk fast vdd trk std_ref

* calibration cascode into CALH
vmcal ncal_arr ncal 0
xrefcal vdd 0 nin nref_cal ref_filter
xcas vdd 0 ncal ncal calh nref_cal ib_cal rng rngb vdd cascode_reg

* drain reference clamp, last as in mirror_analog
xdref vdd 0 g vdref dref_clamp

.control
* calibrate leg 1 in the slow mode
op
let vhold_v = v(h1)
set vhold = $&vhold_v
set vsupply = $&v(vdd)
print vhold_v

* hold leg 1 at the output, H1 held at its calibrated voltage
* Leg 2 is calibrated with its hold node forced to the same voltage, which puts CALH and TRK where the next
* calibration of a like leg keeps them. The ops then hold no integrator, whose op fails now and then at ss_cold.
alter vgcal1 dc = $vsupply
alter vgout1 dc = 0
alter vghold1 dc = 0
alter vgdum1 dc = $vsupply
alter vgcal2 dc = 0
alter vgout2 dc = $vsupply
alter vghold2 dc = $vsupply
alter vgdum2 dc = 0
alter rpark2 = 1e12
alter rforce2 = 1
alter vforce2 dc = $vhold
alter rforce = 1
alter vforce dc = $vhold

* hold HB where the precharge leaves it at RANGE = 0
* HB floats there, and the precharge from power-up lifts it with H. Its leakage flows out of H through
* CH2, so it counts with the hold node's own. At RANGE = 1 MCH holds HB at ground.
if hirange = 0
  alter rhb = 1
  alter vhb dc = $vhold
end

* leakage out of H1 and the leg current
op
let bottom_leak_a = -i(vhb)
let leak_a = -i(vforce) + bottom_leak_a
let leg_a = i(vmin)
let trk_v = v(trk)
print leak_a bottom_leak_a leg_a trk_v
alter rhb = 1e12

* leg current against the hold voltage, a step of 5 mV each way
* Leg 1 drains into CAL for these steps, alone on its ammeter, with every S_hold open. Read on NOUT among
* ten legs, the steps up and down differed by up to 20 % at ss_cold.
alter vgcal1 dc = 0
alter vgout1 dc = $vsupply
alter vgcal2 dc = $vsupply
alter vgout2 dc = 0
alter vghold2 dc = 0
alter vgdum2 dc = $vsupply
alter rforce2 = 1e12
alter rpark2 = 1
op
set inom = $&i(vmcal)
let vstep = $vhold + 5m
alter vforce dc = $&vstep
op
let hold_gain_up_s = (i(vmcal) - $inom) / 5m
print hold_gain_up_s
let vstep = $vhold - 5m
alter vforce dc = $&vstep
op
let hold_gain_down_s = ($inom - i(vmcal)) / 5m
print hold_gain_down_s

* capacitance of the hold node at 1 kHz
alter vforce dc = $vhold
ac lin 1 1k 1k
let hold_cap_f = -imag(i(vforce)) / (2 * pi * 1k)
print hold_cap_f
.endc
.end
