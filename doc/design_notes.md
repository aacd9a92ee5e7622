# Design notes

Each entry is a design failure met while building handoff-mirror, with its cause and its fix.

## Sequencer advanced two slots at one clock edge

The whole circuit ran normally for two rotations, then at 138 us leg 10 entered IN instead of leg 9, two hold
switches closed on CALH together and CALH ran up to 4.5 V. Cause: the adc_bridge in front of d_cosim had
thresholds of 0.6 V and 1.2 V, and when a time point fell inside that band the clock read X. Verilog counts
both 0 to X and X to 1 as rising edges, so the slot counter stepped twice. Fix: one threshold at VDDL / 2 for
every input bridge, so an input goes straight from 0 to 1.

## Untrimmed leg mismatch of 0.3 to 0.75 %

A leg of W/L 100/2 with a 1.41 um wide res_high_po degeneration gave 0.3 to 0.75 % at 200 uA, against the
0.25 % budget. Cause: the contact heads of a narrow res_high_po add about 0.8 % of resistor mismatch. Fix:
5.73 um wide degeneration (1.4 kohm) and a W/L 200/4 leg, 0.06 to 0.15 % at 200 uA and 0.23 to 0.38 % at 20 uA.

## Level shifter skew squeezed the make-before-break overlap

At ss_cold the OUT-node overlap fell to 0.74 ns. Cause: the kit buffer could not sink the latch's contention
current, so the shifter input stuck at 0.31 V and its rising and falling delays differed by 1.9 ns. Fix: weak
latch PMOS (W/L 0.42/1); the skew is now about 0.2 ns.

## Hold switch closed too soon after the outgoing S_cal opened

The lag from the outgoing S_cal opening to the incoming S_hold closing was 1.4 ns against at least 2 ns.
Fix: a longer third RC stage (28 kohm) in the gate driver.

## Bias start-up device held the injector on

The start-up pull-up (one PMOS W/L 0.42/20 with its gate at VSS) passed about 4 uA, which held the injector
half on and made the core current depend on the start-up. Fix: a stack of six such devices (under 1 uA) and a
stronger pull-down.

## VDREF and cascode bias followed the unit current

The first VDREF and cascode bias came from a resistor string carrying the unit current, so the cascodes cut off
at ss_cold and VDD - VDREF would have moved from 0.70 to 1.19 V over temperature. Fix: a tap on a PMOS diode's
Vsg, which stays nearly flat when fed a current that rises with temperature, and a separate resistor for the
cascode gate.

## Beta multiplier spread over corners

With L = 2 NMOS the constant-gm core varied threefold over corners, partly through drain-induced barrier
lowering. Fix: W/L 60/6, which brought the spread to 2.4 times.

## vi_amp offset near 0 V input at ff_hot

At 1 % of full scale and ff_hot the op-amp settled with about 57 mV of offset, because the NMOS load's Vgs
pushed the PMOS pair into triode near 0 V input. Fix: the load widened from W = 4 to 16 (L = 2).

## Branch current drift in the start-up bench

The current read through a 0 V source drifted about 1 % over tens of microseconds with trapezoidal
integration while the device current stayed constant. Fix: Gear integration in that deck.

## Trim transconductor too weak for the low range

With M_T W/L 2/2 and 45 kohm the loop time constant at RANGE = 0 was about 1.5 us, against 0.2 to 0.8 us.
Fix: M_T W/L 4/1.5 with 11 kohm, g_mT 26 to 36 uS between 5 and 10 uA.

## CALH sink resistance of 1 to 12 Mohm

A plain cascoded NMOS copy left its bottom devices near triode. Fix: wide bottom devices (W/L 160/2) and a boost
amplifier that holds the copy's drain at the diode's. The boost amplifier first had 7.6 mV of systematic offset,
a 0.15 % copy error, which a long diode load near the output level and a larger input pair removed.

## Impact ionization in the calibration cascode

At L = 0.5 and a 3.8 V drop (ff_hot) the calibration cascode added current straight into CALH, a residual of
0.0076 %. The L = 2 bin of pfet_g5v0d10v5 behaved erratically in the same place. Fix: L = 1 and a second stacked
cascode, gated from the bias diode, that splits the drop.

## Regulator offsets against a leg near triode at ff_hot

At ff_hot and RANGE = 1 the gain error was 0.12 to 0.31 % (two seeds) against 0.2 %. The set-resistor current
and both cascodes matched within 0.004 %, but node IN sat 9 mV below node OUT. The mismatch offset of the
regulators' input pairs (W/L 10/1) moved the drain voltage of the input leg against the output legs, and at
ff_hot the legs run close to triode, so their output resistance is low. Fix, first attempt: input pair,
folding sources and folded mirror of cascode_reg and cascode_out at four times the area (W/L 20/2, 16/4, 4/4),
which brought the two seeds to 0.15 and 0.06 %.

## Leg headroom at ff_hot

With VDREF = VDD - 0.81 V at ff_hot the leg PMOS ran at a source-drain voltage of 0.43 V against a saturation
voltage of 0.56 V. The standard leg has no drain switch and its drain sat lower, so it stayed saturated and
carried 4 % more than the legs, beyond the trim reach: the trim bench left a leg offset by 6 sigma 1.7 % off.
Fix, second attempt: an always-on replica of S_in in the standard leg's drain, and the VDREF tap moved from
0.72 to 0.77 of the PMOS diode's Vsg (VDD - VDREF 0.87 V at ff_hot, 0.92 V at tt, 0.96 V at ss_cold). The
gain error at ff_hot, RANGE = 1 and 90 % of full scale fell to 0.02 to 0.05 % over three seeds. The trim
bench's residual fell to 0.027 %, still above 0.005 %. The third attempt found the cause elsewhere (see
the CALH sink cascode below).

## Impact ionization in the output cascode

At 5.5 V with OUT near 0 V, cascode_out's MC (W 300, L 0.5) holds about 4.6 V from source to drain, and its
impact-ionisation current (isub; igidl stays below 1 pA) leaves through the body. With the body on VDD that
current came from VDD and added to OUT: the output path at 90 % of full scale (benches/outpath.sp) gave a
transfer of 1.0030 (RANGE = 1) and 1.0052 (RANGE = 0) at tt, 5.5 V, and the shift over the output range was
0.25 to 0.55 % at every corner. At 4.5 V it stayed within 0.013 %. The compliance row missed it because it runs
at 4.5 V only. An earlier note took it for gate-induced drain leakage, which was wrong.

Fix: MC sits in its own n-well tied to its source, so the substrate current returns into NOUT, which the legs
feed, and OUT still carries exactly the legs' sum. The well's junction to the substrate is drawn as a kit diode
(630 um2), which leaks 0.3 nA at 125 C and 4.1 V. The worst transfer error at OUT = 0 V is now 0.0013 % and the
worst shift 0.0012 % (outpath at every corner, both ranges, 4.5 and 5.5 V). The output-loop phase margin fell
from 76.0 to 69.6 deg at ff_hot, RANGE = 1.

The output-path bench (benches/outpath.sp, nominal devices,
90 % of full scale, OUT forced through 10 ohm) gives this transfer before and after that change:

| Corner | RANGE | VDD | Before, OUT = 0 V | Before, OUT = VDD - 1.5 V | After, OUT = 0 V | After, OUT = VDD - 1.5 V |
|---|---|---|---|---|---|---|
| tt | 1 | 4.5 V | 1.00005 | 1.00000 | 1.00000 | 1.00000 |
| tt | 1 | 5.5 V | 1.00303 | 1.00000 | 1.00000 | 1.00000 |
| tt | 0 | 4.5 V | 1.00013 | 1.00000 | 1.00001 | 1.00000 |
| tt | 0 | 5.5 V | 1.00524 | 1.00000 | 1.00001 | 1.00000 |
| ss_cold | 1 | 4.5 V | 1.00007 | 1.00000 | 1.00000 | 1.00000 |
| ss_cold | 1 | 5.5 V | 1.00352 | 1.00000 | 1.00000 | 1.00000 |
| ss_cold | 0 | 4.5 V | 1.00014 | 1.00000 | 1.00001 | 1.00000 |
| ss_cold | 0 | 5.5 V | 1.00551 | 1.00000 | 1.00001 | 1.00000 |
| ff_hot | 1 | 4.5 V | 1.00004 | 1.00000 | 1.00000 | 1.00000 |
| ff_hot | 1 | 5.5 V | 1.00251 | 1.00000 | 1.00000 | 1.00000 |
| ff_hot | 0 | 4.5 V | 1.00012 | 1.00001 | 1.00001 | 1.00001 |
| ff_hot | 0 | 5.5 V | 1.00491 | 1.00000 | 1.00001 | 1.00001 |

"Before" comes from `signoff sim signoff/mirror.toml outpath --corner tt,ss_cold,ff_hot --at vdd=4.5,5.5 --at
hirange=1,0` on the schematic with the cascode's body on VDD. "After" comes from the outpath bench in the
CI run at a9b42d7. The compliance bench run once at 5.5 V (`make crossings` at commit 1bf4ef0, mismatch off) gave a shift of
0.00095 and 0.0010 % at tt and 0.0045 and 0.0017 % at ff_hot (RANGE = 1 and 0).

## Calibration-loop noise above its budget

The .noise estimate of the held noise per calibration was 0.0176 % rms of the leg at RANGE = 0 and 0.0074 % at
RANGE = 1 (tt), against 0.003 %. The NMOS diode and copy of std_ref gave 77 % of the power, and the held noise
of a first-order loop is about S / (4 tau), so it depends on tau and not on the window.

Fix, first attempt: the std_ref pair is degenerated by a drop switched with the range (0.40 V at RANGE = 0,
0.12 V at RANGE = 1), and the loop has a slow mode. In the slow mode each leg's 5 pF hold node is joined by a
55 pF capacitor in its own leaf cell, slow_hold, so tau grows eleven times at the same trim current and the
same hold voltage. While a leg calibrates in the fast mode, its 55 pF capacitor follows CALH through one
unity-gain buffer shared by all legs, so at the mode change it already sits at the hold voltage and every hold
node moves by the same small step, which cancels in the ratio. The sequencer's FAST line selects the fast mode
for the precharge rotation and one more rotation after reset or a RANGE change.

Result, slow mode: 0.0020 to 0.0036 % at tt, 0.0019 to 0.0030 % at ss_cold and 0.0031 to 0.0043 % at ff_hot.
The row stays open. At ff_hot and RANGE = 0 the leg resistors and PMOS give about 37 % of the power and the
trim current path about 19 %, and at RANGE = 1 vi_amp's load gives 55 %, because noise on the common gate does
not cancel between the calibrated and the standard leg. A longer slow tau is blocked by the one-third
correction per calibration (9.9 us).

The bench itself overstated the noise. It integrated v(CALH), but when S_hold opens, H and X share their charge
through MXH, so the hold keeps the capacitance-weighted mean of the two. Noise above the MXH-CX corner (about
1 MHz) moves H alone, and the hold keeps it only in the ratio CH / (CH + CX). That tail was 30 to 45 % of the
power, and all of what looked like vi_amp's share at RANGE = 1. Fix: the bench integrates the weighted mean,
which matches the noise at X within 0.3 %.

Fix, second attempt: std_ref's trim replica M_TR, which took VTREF straight from bias_gen, carried the bias
noise into the standard leg (12 % of the held power at RANGE = 0). Its gate now sits on a quiet copy of VTREF,
four long PMOS in series (20 to 160 Mohm over corners) into 40 pF, bypassed through 60 kohm while FAST is high.
Result on the held voltage, slow mode, extracted array (`signoff sim signoff/mirror.toml cal_noise --corner
tt,ss_cold,ff_hot`): 0.0018 to 0.0027 % at RANGE = 1 and 0.0028 to 0.0030 % at RANGE = 0, all met, with
0.0030 % at ff_hot and RANGE = 0 at the limit. Without the quiet copy the same bench gives 0.0032 % at tt and
0.0034 % at ff_hot. Of what is left at ff_hot and RANGE = 0, the calibrated and standard legs give 54 %, M_T and
M_TR 22 % and std_ref's degeneration 16 %. A later run of the same circuit with the droop fix in slow_hold
read 0.0030 % at ff_hot, RANGE = 0, so the row had no margin.

Fix, third attempt: R_T, its replica in std_ref and bias_gen's replica are 22 kohm instead of 11 kohm. g_mT
falls to 0.69 times, the channel and resistor noise of M_T and M_TR fall with it, and M_T stays more linear over
a 6 sigma step, so the slow tau of the trim bench, which takes the worst of the two signs, fell from 1.33 to 1.21
times the small-signal tau at ss_cold. M_T and its two replicas went from W/L 4/1.5 to 8/3 (see the untrimmed
spread below), which also lowered their flicker noise. CH, CH2 and CX were scaled to keep the fast tau, and
CX then set so that the slow tau is 9.6 us at the longest crossing (ff devices, high resistors and
capacitors). Result, extracted array (`signoff sim signoff/mirror.toml cal_noise --corner tt,ss_cold,ff_hot`):
0.0017 to 0.0027 % at RANGE = 1 and 0.0025 to 0.0027 % at RANGE = 0. The crossings give 0.0016 to 0.0026 %.
The row is met everywhere.

## Quiet VTREF copy sampled during precharge

The first quiet copy of VTREF was bypassed while PRE was high. The park switch loads VTREF during PRE, and when
PRE fell the copy held VTREF 2.0 to 2.5 mV away from its settled value (trim bench at tt), which would have
shifted the standard leg by 0.6 % at RANGE = 0 and let it drift back over milliseconds, a ramp across the legs
of each rotation. Fix: the bypass follows FAST instead, so the copy takes VTREF in the second fast rotation,
where the park switch is open.

## Quiet VTREF copy through an NMOS at zero gate drive

The first filter resistor was an NMOS (W/L 0.42/20) with its gate on VTREF, at VGS = 0. Its channel was in the
teraohms, so ngspice's gmin across the junctions at VTF pulled the copy about 9 % below VTREF in the operating
point, the leg settled 8 % off and the slow tau read 29 us. Fix: four long PMOS in series with their gates at
VSS, 20 to 160 Mohm over corners, so the gmin current drops under 160 uV across them.

## Fast calibration tau at its limits

With one 5 pF hold capacitor the fast tau was 0.23 to 0.32 us at RANGE = 1 and 0.51 to 0.80 us at RANGE = 0,
because k_leg is 0.59 and 0.32 in the two ranges. ss_cold at RANGE = 0 sat at 0.7998 us, and the quiet VTREF
copy moved it to 0.8004 us. At the crossings the fast tau reached 0.167 us (ff, -40 C, RANGE = 1) and 0.87 us
(ff devices with high resistors and capacitors, RANGE = 0). Fix: CH is 3.75 pF, and a second 2.7 pF joins it at
RANGE = 1 through a switch in its bottom plate, so no junction or channel faces the hold node. The fast tau is
now 0.30 to 0.61 us at the CI corners and 0.206 to 0.67 us at the crossings. With R_T at 22 kohm and M_T at 8/3 (third
noise attempt) the two capacitors are 2.45 and 1.8 pF, and the fast tau is 0.31 to 0.56 us at the CI corners
and 0.219 to 0.65 us at the crossings.

## Untrimmed leg spread after new mismatch draws

ngspice draws each device's mismatch in netlist order, so the new switch in leg_trim and the new devices in
std_ref moved the draws of every leg. The legs bench at tt, RANGE = 0 (`signoff sim signoff/mirror.toml legs
--corner tt`) went from 0.39, 0.44 and 0.47 % to 0.41, 0.36 and 0.54 % on samples 1 to 3, over the 0.5 %
row on sample 3. The legs are unchanged. The six samples together give 0.44 % rms. The trim reach, which the
row protects, is 6.9 % at ss_cold against the 3 % that six times 0.5 % needs.

First attempt: M_T's offset at V_TREF is part of each leg's untrimmed current, and with W/L 4/1.5 it gave about
0.15 % of the leg at RANGE = 0. M_T, M_TR and bias_gen's replica are now W/L 8/3, four times the area at the
same g_m, and sample 3 fell from 0.523 to 0.506 %. What is left is the drawn legs themselves, about 0.50 % on
that sample, so the row stayed open. The redrawn array with fewer fingers moved the draws again, and the
legs bench now reads 0.24 to 0.43 % at RANGE = 0, so the row is met on these draws. The pooled spread of about
0.44 % leaves little margin against 0.5 % on any one sample of twelve legs.

## Slow loop from the second rotation

With the slow mode from rotation 2, the ripple of rotation 3 at tt, RANGE = 0, seed 1 was 0.0504 %. Cause: the
precharge rotation leaves only 2 us of fast settling, so the legs entered the slow mode about 0.05 % off. Fix:
the fast mode for two rotations, which gives each leg 6 us of linear settling. The ripple of rotation 3 fell to
0.016 %.

## Offset of the hold-voltage follower

The first follower that drives the slow-mode capacitors had 3.2 mV of systematic offset, because its diode load
sat 0.4 V from the output level. Fix: input pair W/L 80/4 and load W/L 32/8, 0.06 to 0.73 mV.

## CALH sink cascode in triode at ff_hot

The trim residual of a leg offset by 6 sigma was 0.027 to 0.044 % at ff_hot, RANGE = 1, against 0.005 %. Cause:
the cascode of the CALH sink had its gate at the bias diode, which left its source node N1 at 0.77 to 0.93 V at
ff_hot. With the leg 6 sigma low, CALH fell to 0.79 V, the copy's drain could no longer follow the diode's, and
the copy moved. Deeper degeneration made it worse. Fix, third attempt: the cascode gate comes from a small
weak-inversion diode stack fed with the unit current, so N1 stays at 0.42 to 0.80 V over the corners. The
residual is now at most 0.0020 %.

## Switching charge at a slot change

Each slot change put -0.23 pC (RANGE = 1) and -0.58 pC (RANGE = 0) into the load with a tail of about 1 us, so
the switching-charge error was 0.061 to 0.084 % of full scale at RANGE = 0 against 0.05 %. Cause: the drain
switches' gate edges took under 0.5 ns, and on each node one switch closed about 2 ns before the other opened,
so the node first gave up channel charge and got it back only later. The regulators answered nonlinearly (NIN
dipped 100 to 150 mV), and a Gear run of the handover showed +52 fC into IN and -121 fC out of OUT. The V-I
loop multiplies the charge on IN by -10 at the output. Cutting the switches from W 60 to W 20 had only
lowered it from 0.2 %.

Fix, second attempt: 33 kohm (res_high_po 0.69/70) in series with each drain-switch gate, a time constant near
3 ns, so both switches on a node conduct while the charge moves between them. At 48 to 100 kohm the charge
still cancelled, but the split fell to 0.29 and the handover error reached 0.029 % at ss_cold, and a larger
resistor on the OUT switch alone gave break before make. The slower S_cal edge also cut the hold lag to 1.4 ns,
which a longer third delay stage (0.69/110) restored.

## Bias current spread over corners

The constant-gm unit current is 3.3, 5.0 and 7.9 uA at ss_cold, tt and ff_hot, and I_TRIM follows it, so the
trim reach at ss_cold and RANGE = 1 is 2.4 % against 2.1 %, and tau at ss_cold and RANGE = 0 is 0.77 us against
0.8 us. A trim current derived from a voltage across res_high_po would track R_T instead.

## Whole-circuit run time above its budget

One whole run of 154 us took 196 to 245 s of CPU at tt and 229 s at ss_cold, against 2 and 3 minutes. A
six-rotation run had about 426 accepted time points a slot, three quarters of them in the 50 ns after the slot
change and the mid-slot edge, with 23 % of steps rejected. Cause: with any XSPICE device in a deck, ngspice
lowers trtol from 7 to 1, which doubled the time points at the edges. Fix: `set xtrtol=7` in the whole and
compliance decks, a gate driver of four inverters in place of six, and the two inverted taps of line A moved
into the decode, 48 fewer MOSFETs in all. The option moves the ripple at RANGE = 1 by 0.0014 % of full scale
and the other figures by less. bypass=1 saved 22 % more but moved the ripple by 0.005 %, and Gear was 40 %
slower.

That brought one run on the schematic array to 92 s at tt and 105 s at ss_cold. With the drawn array, whose
extraction has 263 devices (each leg finger apart) where the schematic has 91, and with the slow-mode
switches, capacitors and follower, one run takes 161 s at tt and 166 s at ss_cold, so the tt budget of 120 s
is still missed and stays open.

Second pass: on the tt deck 75 % of the CPU was device loading, and a slot held 197 time points, 72 within
50 ns of the slot change, 42 within 50 ns of the mid-slot edge and 72 at the 50 ns step bound in between. The
slow mode cost only its own devices. Fix: the whole and compliance decks bound the step at 200 ns, which cut
the CPU by 12 % at tt and 15 % at ss_cold and moved no figure by more than 0.0018 % of full scale. chgtol =
1e-13 removed 28 % of the time points but moved the slot charge by up to 0.2 pC, xmu = 0.4 moved the glitch by
1.8 uA, and xtrtol = 14 moved the ripple at RANGE = 0 by 0.005 %, so none of these was kept. What remains is the
extracted array: with the same time points it solves 6587 equations against 5727 on the schematic array,
because every gate finger is a device with its own body network, and runs 31 % slower.

Third pass: the legs of the drawn array are halves of two fingers of W 50 instead of five of W 20, in one row
mirrored about its centre, so the extraction has 169 devices instead of 263 and the whole run 6278 equations
instead of 6748. Paired runs were 8 to 20 % faster with the same time points. One whole run at tt (RANGE = 1,
full scale, seed 1), timed four times alone on the machine, took 121.3, 99.1, 102.5 and 97.6 s of CPU, and
ss_cold took 131.6 s. A single finger of W 100 saved 3 to 8 % more but made the array 13 % larger, and its
leg_spread read 1.023 of its budget on sample 1, so it was not kept.

## Set-resistor current off by up to 2.8 %

With mismatch, the set-resistor current at tt and full scale was 194.8 to 205.6 uA against 200 uA over three
seeds. Likely cause, not yet separated from the set resistor's own mismatch: vi_amp's input pair is
degenerated by 150 kohm for a low gm, so the mismatch of its load and resistors appears as input offset. The
specification takes its errors against the set-resistor current, so no row sees it. Not fixed.

## Leg array layout, LVS and the VDD rail

The first extraction of the drawn array found 66 PFETs against 50, because only the middle gate finger of each
dummy leg half was tied and the others floated, and 15 resistors against 13, because a dummy resistor lacked
its upper via. Fix: every gate contact of the dummies is joined, and the via is drawn. An RC extraction (outside
sign-off, which takes capacitance only) then showed a systematic spread of 0.52 % sigma from a 1 um VDD rail fed
at one end. Fix: a 7.8 um rail on metal 2 to 4 with via arrays and its pin at the centre, and 1.6 um source
tracks with lanes on both sides, 0.018 % sigma.

## Handover split on the extracted array

The handover bench read the current split of each moving leg from the schematic's switch devices by name,
which the extraction renames, so on the drawn array the bench failed with a division by zero. Fix: the bench
runs as a command that finds each switch's fingers by their nets in the netlist that sign-off simulates, and
sums their currents.

## Noise bench's operating point on the extracted array

On the extracted array at ss_cold, RANGE = 0, the cal_noise bench's operating point failed within ngspice's
default 100 iterations, fell back to a transient operating point and settled with the leg at 7.9 uA instead
of 18.3 uA, so the noise read 0.0134 % instead of 0.0030 %. The schematic array converged. Fix: `.option
itl1=2000` in that deck; the leg current and noise then match the schematic's.

## Hold droop at 125 C

A one-off leakage run of the trim bench put the error that droop leaves in the slow mode at 0.0068 % at
ff_hot, RANGE = 0, over the 0.005 % budget. That estimate converted the hold voltage to leg current with g_mT
alone and left out k_leg. The droop bench (benches/droop.sp) holds one leg in its slow-mode hold state, reads
the leakage at the hold node at DC, and steps the hold voltage to get the leg's own gain. It gave 0.0023 % on
the same circuit. Its first runs read ngspice's default gmin (1e-12 S on every junction) as picoamperes of
leakage, so the deck sets gmin = 1e-15. Of the 59 pA at ff_hot, slow_hold's MXG leaked 12 pA through its
channel, because the node between MXG and MXF floated in the hold and sank to 0.2 V. Fix: MXP holds that node
at TRK while GH is low. The leakage fell to 47 pA and the error to 0.0018 %. Halving MXG saved 5 pA more but
slowed the copy onto X and pushed the fast tau at ss_cold over 0.8 us. After the hold capacitor was split by
range the fast tau had room (0.54 us at most), so MXG is now W 1: 41 pA and 0.0016 % at ff_hot, RANGE = 0, with
the fast tau at 0.56 us at most. The dummy switch in
leg_array, whose source diffusion is drawn four times its drain, is now the largest leaker (17 pA).

The droop bench met three faults of its own on the way. Two operating points fell back to a transient op and
read -26 pA and 146 nA, because the node between MXG and MXF floated and the op held the integrator of the loop;
the deck adds rshunt = 1e14 and 2000 op iterations, and leg 2's hold node is forced while leg 1 holds. A
transient average of the hold current picked up MXG's channel charge when S_hold opened (10 nA for 0.6 us), so
the leakage is read at DC in the hold state. The leg's gain read on NOUT among ten legs gave steps up and down
20 % apart at ss_cold, so leg 1 is read alone on the CAL ammeter, and the post script fails if the two steps
differ by more than 10 %.

## Leg array with fewer fingers: one leg off its drain track

The first drawing with halves of two fingers found 107 nets against 106 in LVS, and leg_spread read 58 to 115.
The switch row is wider than the new leg row, so leg 0's drain riser stood past the end of the drain tracks,
which ended at the last leg. Fix: the drain tracks run to the end of the switch row.

## Precharge rotation after a RANGE change ran 13 slots

The logic bench failed 89 checks with RANGE changed at each phase of a slot. Cause: the edge that sees the
synchronised change already starts the first precharge slot, but the counters reloaded 12 and 24, so PRE lasted
13 slots and FAST ran half a slot past the second rotation. Reset was right. Fix: reload 11 and 23 after a
RANGE change.

## OpenROAD flow took 358 CPU seconds

Timing-driven and routability-driven global placement spread over every core and took most of the time on a
sequencer of a few hundred cells. Fix: one thread, both placement modes off (about 120 CPU seconds), with the
slack still met at both corners.

## Output sweep converged only by gmin stepping

Every point of the out_sweep DC sweep needed gmin stepping, about 1.8 s a point at tt, and a larger itl2 did
not help. Fix: 0.1 V steps, 44 points and about 80 s a run. The sweep must keep at least two points, or the
deck stops on a scalar index.

## Model showed a gain error where fast and slow legs mix

The first model added the hold switch's step to each leg with the tau of that leg's own calibration mode, which
left a false 0.002 % gain error in rotation 3, where legs calibrated in both modes serve together. Cause: the
step sits on the capacitance of the present mode for every held leg alike. Fix: every held leg carries the
step on the present mode's capacitance, so it is common to all legs and cancels in the ratio.

## Model kept the droop of the fast rotations

With the small hold capacitor of the planted fault, the model showed 0.05 % ripple in rotation 3 at ff_hot from
droop built up in the fast rotations. Cause: when a leg's slow-mode capacitor joins, it holds the leg's
calibrated voltage, so only C_fast / C_slow of that droop stays. Fix: the model shares the charge when the
capacitor joins.

## Model bench decks kept their own parameter defaults

Decks that the model bench composes carry their own .param lines, and ngspice's order of precedence between
two definitions of one name is not documented. Fix: the bench strips the deck's value of every parameter that
it sets.

## Sequencer bench expected PRE too long after release

The first logic bench failed on a correct sequencer just after RST_N rose. Cause: the bench's model kept PRE
high until the first slot change, but the second synchroniser edge sets the running state and drops PRE for
one period while slot 0 still runs. Fix: the model follows the two synchroniser edges, and PRE is checked
against the first half of each slot of the rotation after release.

## CI took 152.5 CPU minutes on 8 cores

`.ci/run` on a clean clone at 933de33, on 8 cores, used 152.5 CPU minutes against the 150 that a 2-core CI
machine allows. Cause: with eight ngspice runs at once, each whole-circuit run took 145 to 215 s of CPU
against about 100 s alone, from shared memory bandwidth and cache; steal time was near zero. The circuit and
its figures were the same as in the earlier 8-core runs of 126.7 to 137.9 CPU minutes. Fix: none in the
circuit. `signoff run` starts as many runs as the cores it may use, so the CI figure is taken pinned to two
cores (`taskset -c 0,1`), as on the CI machine.

## Model fit held a copy of the trim deck's offset

The model's residual is the settled error of the trim bench divided by the six-sigma offset that the bench
applies. Cause: model/fit.py held its own copy of that offset (2.1 and 4.2 %), so a change to the deck would
have moved the fitted residual without any error. Fix: the trim deck prints sigma6_pct and the fit reads it,
with a test that a missing or negative offset fails.

## Regulator offsets set the spread of gain_low

In ten mismatch seeds at ss_cold, RANGE = 0 and 90 % of full scale, seed 6 read a gain error of 0.381 %
against 0.4 %, with V(NOUT) 110 mV above V(NIN). The earlier explanation, that the switch drivers set the
spread through the net charge of each slot change, was wrong: moving only cascode_out's reference by -110 mV
with the same seed took the error to 0.0098 %. Cause: at RANGE = 0 the input pairs of cascode_reg and
cascode_out ran on MT0's 1 uA tail while each folding source carried about 10 uA, so the folding sources and
the NMOS mirror reached the input with gains of 4.7 and 3.6. One regulator alone had an offset sigma of 16.5 mV
at RANGE = 0 and 2.46 mV at RANGE = 1 (30 samples at DC). Fix: the diode that biases the folding sources takes
a copy of the tail, switched by RNG as the tail is, so the folding current is about 1.1 times the tail in both
ranges; the folding sources are W/L 10/10 and the pair W/L 20/4; cascode_out and the CAL regulator take NIN as
their reference through a filter of their own (ref_filter, 460 kohm and 5 pF, tau about 2.3 us), so one offset
remains between NOUT and NIN. V(NOUT) - V(NIN) now has a sigma of 1.3 to 1.6 mV at RANGE = 0 and 0.8 mV at
RANGE = 1 (20 samples of the regulator bench at ss_cold and ff_hot).

## Folding sources in triode at RANGE = 1

A first sizing of MP1/MP2 at W/L 1/2 left them at a source-drain voltage of 0.5 V against a saturation voltage
of 1.15 V at 10 uA. Fix: W/L 10/10 for MP1/MP2 and L 12 for MPB2.

## Phase margin of the changed regulators at ff_hot

A W/L 40/2 pair with a W/L 4/16 mirror gave 37 to 45 deg at ff_hot, RANGE = 1. Cause: the crossover rose to
8 MHz while the mirror's pole fell. Fix: pair W/L 20/4 and mirror W/L 2/8. A W/L 80/8 pair, tried for the
RANGE = 1 offset, took cal_pm to 36 deg and was not kept.

## Gain error per mV of drain offset at RANGE = 1, ff_hot

The whole bench with the OUT reference moved by a bench current gives -0.0034 % of full scale per mV of
V(NOUT) - V(NIN) at RANGE = 0 (tt and ss_cold) and -0.0025 % at RANGE = 1, tt, but -0.0111 % at RANGE = 1,
ff_hot, where each leg's PMOS sits at 0.52 V against a saturation voltage of 0.51 V. The budget's 0.01 % at
3 sigma then asks for a sigma of 0.3 mV there, which no pair area reaches (W/L 40/4 and 80/8 gave 0.59 and
0.56 mV). The row reg_offset_high stays unmet until the legs get more headroom (a V_DREF from a replica of a
leg and its switch, or wider legs).

## No model bin above L 20

An NMOS at L 24 stopped ngspice with "Could not find a valid modelname". The kit's g5v0d10v5 bins end at L 20,
so every device stays at or below it.

## Regulator bench fell back to a transient operating point

The first regulator bench held the sequencer lines in one slot state and fell back to a transient operating
point with the V-I loop open, or with a reference filter 190 mV off NIN. Fix: the bench holds the leg gates
directly, starts the integrating nodes near their settled values, settles any fallback in a 40 us transient
(17 filter time constants) and fails a run that is still unsettled.

## Output-path sweep on false KLU solutions

The outpath sweep gave a shift of 5.6 % at ss_cold, 5.5 V, RANGE = 0, where separate operating points give
1.0000024. Cause: KLU found false solutions along the DC sweep. Fix: that deck selects the Sparse solver.

## Cascode bias switched with RANGE traded headroom for offset

At ff_hot and 1 % of full scale, cascode_out's MPC2 sits below its saturation voltage (0.059 V against 0.173 V
at RANGE = 0). Switching MPB2's current with RANGE fixed MPC2 (0.46 V more at 1 %) but left MP1/MP2 only
0.1 V above saturation, which raised the offset sigma to 3.2 mV at RANGE = 0 and 2.1 mV at RANGE = 1. It was
not kept, and no figure moves with MPC2 in triode at 1 %.

## RANGE capacitor's switch leaked into the hold node

At RANGE = 0 the precharge lifts CH2's bottom plate HB to about V_TREF, and the short MCH (W/L 2/0.5) then
drained the hold node through CH2: 591 pA at ff_hot against the 41 pA that the droop bench read with HB held at
0 V, an estimated droop error of 0.022 %. Fix: MCH at W/L 1/4 leaks 8.3 pA and still closes at 16 kohm. A
switch from HB to H would only move the same leakage to another device. The droop bench now holds HB at the
hold voltage at RANGE = 0 and adds its leakage: 49.6 pA and a droop error of 0.0019 % at ff_hot.

## Whole bench started outside reset

d_cosim gives every output 0 in the operating point, so PRE and FAST were low and no leg was on IN or CAL: the
V-I loop was open, OUT sat at 2.7 V with 5.5 mA at RANGE = 0, and five of 36 CI runs reached their operating
point through ngspice's transient fallback. Fix: the four lines that are high in reset (FAST, PRE, sel_in[0]
and sel_cal[1]) leave the cosim wrapper inverted and pass a bridge with swapped levels, so the operating point
starts at the reset word. An op followed by a tran in one ngspice run cannot be used instead, because the
Icarus simulation cannot be reused.

## A lost sel_in bit stayed until reset

sel_in was a free one-hot shift ring, so a lost or doubled bit stayed until the next reset. Fix: sel_in is
decoded from a 4-bit slot count at every slot change, and counts 11 to 15 restart at slot 0; sel_cal's early
copy is sel_in rotated by one. The logic bench upsets sel_in and the count and sees them recover within three
clock edges; the shift ring fails that case.

## Per-leg join of the slow capacitor made rotation 3 worse

At tt, RANGE = 0, seed 1 the hold voltages stepped by -0.23 to -0.37 mV where the slow-mode capacitors join
together, a spread of 0.14 mV between legs. Joining each leg's capacitor at its own first slow calibration (one NMOS, MXJ, that
copies FASTB onto MXH's gate while the hold switch is closed) raised the ripple of rotation 3 at RANGE = 0 at
every corner:

| Corner, seeds 1 and 2 | Join where FAST falls | Join per leg |
|---|---|---|
| tt, RANGE = 0 | 0.0040, 0.0137 % | 0.0130, 0.0316 % |
| ss_cold, RANGE = 0 | 0.0084, 0.0127 % | 0.0132, 0.0352 % |
| ff_hot, RANGE = 0 | 0.0123, 0.0118 % | 0.0165, 0.0196 % |
| tt, RANGE = 1 | 0.0072, 0.0099 % | 0.0036, 0.0081 % |

Cause: the step is mostly common to all legs. It comes from the offset of std_ref's hold-voltage follower
(MB1 to MB4), which eight mismatch samples of the whole bench at ss_cold, RANGE = 0 put at -1.6 to +2.4 mV
(V(TRK) - V(CALH) over rotation 2, on the circuit of commit 5a515ec), plus about -0.23 mV of hold-switch charge. Each leg's
slow calibration removes a fraction f of the step, one leg per slot, so rotation 3 carries a ramp of about f
times the step with a join where FAST falls and (1 - f) times it with a join per leg, and f is 0.36 to 0.5 at
RANGE = 0. The per-leg join was therefore not kept, and the whole bench prints each leg's step where FAST falls
(join_step_mv) and what its first slow calibration leaves (join_left_mv). The follower's part of the step was
later taken out by an offset store (Follower offset in the ripple of rotation 3).

## The flow did not time the cold slow corner

flow/config.mk timed ss_100C_1v60 and ff_n40C_1v95 only. Fix: a third corner, slow_cold, with the kit's
ss_n40C_1v60, which is now the setup-critical one. The kit's Liberty stops at 1.60 V and 100 C on the slow side
and at 1.95 V on the fast side, and the configuration says so.

## The model could not fail its comparison

model_match compared the model with the transistors at tt, nominal devices, RANGE = 1, where the transistors
gave 0.0029 %, so a model with every mechanism off also passed. The model also kept only the legs' own
mismatch, so its worst draws sat 15 to 30 times below the whole circuit's seeds. Fix: the model carries the
drain offset V(NOUT) - V(NIN) with its sigma from mismatch samples of the regulator bench, the legs' gain per
volt of that offset (a DC run of the regulator bench with the OUT reference moved), the charge that the
offset moves at each slot change (the handover bench with the same shift), and each leg's own switching and
hold charge (four mismatch samples of the handover bench). The model bench compares at RANGE = 0, 90 % of full
scale, with the OUT reference lifted by 60 nA through its filter (about +28 mV), where a model without the
drain terms misses by about 0.09 %.

## Regulator rows ran at tt alone

The first CI run of the regulator offset rows judged five samples at tt only, because a row with samples runs at
the typical corner unless it names its corners, and reg_offset_high passed there at 0.89 mV against 0.90 mV.
Fix: both rows name tt, ss_cold and ff_hot. At ff_hot reg_offset_high reads 1.03 mV and stands in
signoff/pending.

## Untrimmed spread on new mismatch draws

The same CI run read 0.508 % for the untrimmed spread of twelve legs at RANGE = 0, sample 1, against its 0.5 %
row, where earlier draws gave 0.24 to 0.43 %. Cause: the changed regulators, the reference filters and the
longer MCH put devices ahead of the array in the netlist, so every sample draws anew; the leg devices did not
change. Not mended: the row stands in signoff/pending, and the trim reach that it protects is met with 6.8 %
against 4.2 %.

## Power-down left the IP running

With EN gating only the sequencer's reset, the IP kept delivering 2.40 mA and drew 3.56 mA at tt, RANGE = 1:
bias_gen, vi_amp and the regulators do not depend on the sequencer. Fix: in power-down the reference and its
start-up are held off, G and the three cascode gates are pulled to VDD, vi_amp's first-stage output is held
low so that its second stage is off, and the sources of every M_T and of std_ref's M_TR are opened, since a
charged hold node would otherwise keep twelve trim currents flowing through the legs' degeneration.

## Set current crept after a wake-up

At tt, RANGE = 1, the set current was 0.6 % low in rotation 1 after EN rose and still 0.05 % low in rotation 3,
and the ripple of rotation 3 rose from 0.007 % to 0.020 %. Cause: the plate NC2 of vi_amp's RANGE capacitor
floats at RANGE = 1, and when G falls from VDD it is kicked to -0.61 V, so its switch loads the first stage's
output. Fix: a switch shorts that capacitor at RANGE = 1.

## Any added device draws the mismatch samples anew

The power-down switches put devices ahead of the array in the netlist, so every mismatch sample of the block
benches is a new draw. reg_offset_high then read a sigma of 1.65 mV over 20 samples at ff_hot against 0.79 mV
before; a run with the new pull-up of cascode_out removed gave the same figures, so the draws and not the
devices moved it. The drain reference clamp stands last in mirror_analog for this reason.

## Open-load shunt on a gate follower leaked and failed recovery

The first shunt from NOUT was driven by the output cascode's gate through a PMOS follower. It leaked 1.32 uA
(0.066 % of full scale) at ff_hot, 120 %, RANGE = 1, and after an open load the gate had to fall 1.0 to 1.4 V
before the shunt took over, so NOUT dropped to 2.47 V at the return and the ripple of the second rotation after
it read 0.080 % at tt, RANGE = 0. Fix: the shunt is a copy of the output cascode on the same gate, switched in
from its source side by a comparator that sees OUT within about 0.3 V of NOUT; the ripple then reads 0.008 %.

## Alarm threshold from a current times a resistor spread to the compliance edge

A comparator offset made from a bias current times a res_high_po gave thresholds from 0.38 to 0.62 V over the
corners, and a held load made the shunt cycle near 1 MHz at ff_hot. Fix: the threshold VTH comes from a PMOS
diode of the kind that sets V_DREF and sits 0.27 to 0.37 V below NOUT at every corner.

## Alarm comparator and switch faults of the first cut

An NMOS pair with its inputs near VDD - 1 V could not pull its output below about 2.7 V, so the inverter after
it reached only 0.43 V; a PMOS common-source second stage with a current-sink load fixed it. A switch on the
shunt's drain side swung that drain from NOUT to ground when it closed, and its overlap pulled the gate down by
0.16 V and NOUT by 273 mV; the switch sits on the source side now, and NOUT moves by at most 79 mV at 5 % of
full scale.

## False operating points in hand-written decks

A diode area copied from a schematic (area=6.3e14, scaled by signoff only inside library cells) became a 630 m2
diode in a hand-written deck and a false 1.67 mA operating point; hand decks give the area in um2. The shunt's
idle source and drain are high-impedance nodes, and the alarm bench's operating point failed at tt, 100 %,
RANGE = 0 until it set them with .nodeset.

## Legs in triode at 120 % of full scale

bias_gen's divider put VDREF 0.87 V below VDD at ff_hot, where the legs at 120 % of full scale with the set
resistor low (263 uA) need 0.36 V of degeneration, 0.63 V of saturation and 0.10 V of switch. Each leg sat
0.22 V below its saturation voltage, the gain moved by 0.046 % of full scale per mV of V(NOUT) - V(NIN), and one
mismatch sample read 0.154 % at 120 %. Fix: dref_clamp, a PMOS follower from the filtered common gate, pulls
VDREF down to about one threshold above G once the leg current is high, and bias_gen's divider sets it below
that. The output cascode then had 0.001 V of margin at ff_hot, 100 %, OUT = VDD - 1.5 V, so it went from W 300
to W 900, and std_ref's MCS from W 80 to W 400 to keep the standard leg saturated. The same three mismatch
samples at ff_hot, 120 %, RANGE = 1 read 0.012, 0.0006 and 0.0005 % against 0.154, 0.028 and 0.045 % before.
The clamp stands last in mirror_analog and in every bench, so that it draws no mismatch sample anew.

The headroom at RANGE = 1 (make headroom, headroom bench at DC, nominal devices, schematic leg_array; columns
before and after the clamp and the wider cascode, the after column at 5c4befc; make headroom after 5f60d2a,
with the power-down switches and the alarm, gives the same margins to the millivolt):

| Element | ff_hot, 120 %, OUT = VDD - 1.6 V | ss_cold, 100 %, OUT = VDD - 1.5 V |
|---|---|---|
| VDD - V_DREF | 0.869 → 1.176 V | 0.962 → 0.967 V |
| degeneration drop | 0.362 → 0.362 V | 0.299 → 0.299 V |
| leg VSD / VDSsat | 0.411 / 0.631 → 0.712 / 0.581 V | 0.604 / 0.343 → 0.609 / 0.343 V |
| leg margin above VDSsat | -0.220 → +0.130 V | 0.261 → 0.266 V |
| switch drop | 0.096 → 0.102 V | 0.059 → 0.059 V |
| standard leg margin | -0.163 → 0.294 V | 0.096 → 0.221 V |
| output cascode VSD / VDSsat | 0.704 / 0.394 → 0.398 / 0.251 V | 0.519 / 0.242 → 0.514 / 0.148 V |
| output cascode margin | 0.310 → 0.147 V | 0.278 → 0.367 V |
| output cascode gate | 3.42 → 3.32 V | 2.10 → 2.25 V |

Each leg keeps at least 0.130 V above its saturation voltage from 1 to 120 % at the three corners in both
ranges, the standard leg at least 0.131 V, and the output cascode 0.177 V at 100 % and 0.147 V at 120 %. The
gain's sensitivity at ff_hot, RANGE = 1 fell from 0.0116 to 0.0033 % per mV at 90 % and from 0.0456 to
0.0036 % per mV at 120 % (whole bench with vos_inject_na at plus and minus 20 nA). The table's 0.15 V for the
output cascode is missed by 3 mV at 120 %; at the ss_passive_low crossing the standard leg keeps only 0.069 V at
120 %, because STDD follows VDREF through a follower's offset. Two attempts (MCS at W 240 and W 400) are
recorded; regulating STDD against NCAL would close it and is not built.

## Trim bench fell back to a transient operating point

Once MCS was widened, the trim bench at ss_cold, RANGE = 0 left its operating point to a transient fallback and
read a residual of 3.84 %. Fix: the bench allows 2000 operating-point iterations; the residual is 0.00007 %.

## Wider output cascode kicked NOUT when the load returned

With the output cascode at W 900 and the alarm's shunt still at W 300, the largest V(NOUT) - V(NIN) after the
load returned at 5 % of full scale read 164 mV at ff_hot, RANGE = 1: the shunt needed a lower gate than the
cascode, so the cascode took too much as it came back. Fix: the shunt follows the cascode to W 900. A shunt
switch of W 120 then made NOUT swing 168 mV as it closed at RANGE = 0, and one of W 40 let NOUT dip 106 mV on
the return; W 60 keeps both within 100 mV (86 and 99 mV at ff_hot).

## Headroom deck in the model bench read a schematic device name

The model bench first ran the headroom deck as it stands and stopped: the deck reads each leg's saturation
voltage from its schematic device name (xm2), which the extracted leg_array does not carry. Fix: the model
bench finds leg 0's PMOS between D0 and S0 in whichever netlist it runs and reads only that leg's margin.

## make model stopped at ff_hot on the legs bench's spread

With nominal devices the twelve legs carry equal currents, and benches/legs.sp takes their spread as
sqrt((sum of squares - 12 mean^2) / 11). At ff_hot that remainder came out negative by rounding, ngspice printed
the root as a complex number, and the model's fit refused it. The CI rows run the bench with mismatch samples,
where the spread is large. Fix: the deck keeps the twelve deviations and sums their squares about the mean in a
second pass; the CI rows read the same figures to five digits, and ff_hot with nominal devices gives 3e-9 %.

## Curve target ran every whole-bench row's conditions

make modes-plots swept the whole bench over the input with --at, and the rows of the modes carry wake and
open_load, so it ran 40 runs in place of 20 and the plot found two runs at each level. Fix: the target sets
wake = 0 and open_load = 0, so every row falls on the same 20 runs.

## A planted fault no longer applied after the reset change

The sequencer's reset became RST_N and EN together, under a new name, and the patch of the planted fault
logic_cal_late_edge still named the old one, so it would not apply. Fix: the patch was made anew against the
present RTL and checked to fail the logic bench, as the new alarm-filter fault was.

## Logic results cases held five tests

The measurement tests of the logic bench read a recorded run with five tests, and the bench now names eight,
so the known-answer tests stopped with "did not run". Fix: the cases hold the three new tests' records.

## Datasheet curves of the modes

The plot helpers named a run's corner by its temperature, so a run at tt moved to -40 C matched no corner;
pick now selects by a swept temperature. The alarm bench's data lacked V(NIN), which the curve of
V(NOUT) - V(NIN) needs, and now writes it. The power-down plot refused a supply current that was not positive,
and the supplies absorbed 6.6 nA at 27 C in the window after OUT steps up, which is the settling current of that
window; the plot draws both OUT voltages by size, with the sign in the marker.

## Headroom deck probed a gate that became a pin

Once the output cascode's gate became the pin GC of cascode_out, wired to the alarm, the node xcas.gc no longer
existed inside the cell, and make headroom stopped on every run. Fix: the deck reads the gate at gc_out.

## Follower offset in the ripple of rotation 3

Every slow-mode capacitor follows its hold voltage through std_ref's follower in the fast rotations and joins
its hold node where FAST falls, so the follower's offset moves every leg by one common step there. Each slow
calibration removes a part of that step, one leg per slot, and rotation 3 carries a ramp of about 0.013 % of
full scale per mV of offset at ss_cold, RANGE = 0 (whole bench, nominal devices, commit 5a515ec: 0.0065 % of
ripple with the follower's own offset, 0.0482 % with it moved by +3.2 mV). The follower bench gives a raw offset
of -2.7 to +2.2 mV over 30 samples (sigma 0.97 to 1.01 mV at tt, ss_cold and ff_hot; `signoff sim
signoff/mirror.toml follower --corner tt,ss_cold,ff_hot --samples 30` at commit c1cc14d). On the circuit of commit 5a515ec, eight whole runs at
ss_cold, RANGE = 0, full scale read V(TRK) - V(CALH) of -1.6 to +2.4 mV over rotation 2 and a ripple of 0.0060 to
0.0389 %, and samples 1 to 3 with the offset moved by +3.2 mV (trk_inject_na = 480) read 0.0383, 0.0519 and
0.0598 % against 0.05 %, which is the row ripple_follower_offset.

First attempt: an offset store, follower_store. While PRE is high the follower's feedback gate TRKG sits on
TRK and 5 pF takes V(TRK) - V(CALH); after PRE falls the capacitor stands between TRK and TRKG, so TRK follows
CALH without the offset, and in the slow mode TRKG returns to TRK. The whole run after a wake-up at ss_cold,
RANGE = 0, 120 % then read 0.196 % of gain error and 0.102 % of ripple after the open load. Cause: after power-down
every slow-mode capacitor starts near 0 V, and the follower was still slewing the 35 pF of the leg under
calibration when PRE fell, so the store took -34 mV.

Second attempt, kept: the slow-mode capacitors follow TRK on TRACK5, which is FAST without PRE (a NOR in
follower_store), so the follower drives only its own 2 pF while the store takes its sample, and each capacitor
follows in the second half of its precharge slot and through the fast rotation. The store and the NOR stand
last in mirror_analog, and the block benches tie TRKG to TRK, so no mismatch draw changed. Results at commit
c1cc14d: the follower bench leaves 0.027 to 0.070 mV over three samples at each corner (0.016 to 0.082 mV over
30), and 0.015 to 0.109 mV at the crossings. The whole bench at tt, ss_cold and ff_hot met every row;
ripple_follower_offset read 0.0078 to 0.0175 %. The same eight samples at ss_cold, RANGE = 0 read a ripple of
0.0072 to 0.0156 % against 0.0060 to 0.0389 % before, with mean join steps of -0.30 to -0.21 mV against -1.53
to +2.16 mV.

A step of about 7 mV on CALH with no slow-mode capacitor on TRK, the lightest load, showed TRK following within
about 60 ns and passing CALH by at most 5 % of the step (ff_hot; 3 % at ss_cold) with the store in the loop (a
short deck outside the project's benches); no row holds the follower's stability. make typ, make mc and the curve targets hold
trk_inject_na at 0, because the new row would otherwise add its runs to theirs.

## Rows of the follower's store ran short or unmeasured

follower_offset first named no corners, and a row with mismatch samples and no corners runs them at the typical
corner alone, so the clean-clone CI at 26b9069 judged it at tt only. Fix: the row names tt, ss_cold and ff_hot.
make mc first held wake and open_load at 0 as well as trk_inject_na, which left the rows of the modes without a
value and made the target fail; it now holds trk_inject_na alone, and the sample runs are the same.

The first follower bench fed CALH through 20 kohm, and std_ref's CALH sink, which has no calibrated leg to copy
there, pulled CALH to 0.58 V, so the store read 1 to 6 mV away from its working point. Fix: CALH comes from a
stiff source through 100 ohm, which takes the sink's current.
