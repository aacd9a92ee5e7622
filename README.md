# handoff-mirror

handoff-mirror is a precision current-output IP for an industrial analog-output chip on SKY130. An input
voltage of 0 to 1.0 V sets a current of 0 to 2 mA (RANGE = 1) or 0 to 200 uA (RANGE = 0) at the OUT pin.
Its core is a 5 V 1:10 PMOS mirror of twelve identical degenerated legs and one standard leg. In each 4 us slot
of the 250 kHz clock one leg carries the set-resistor current (IN), one leg is calibrated against the standard
leg (CAL), and the other ten sum into the output (OUT). A leg is calibrated just before it becomes the input
leg and then serves ten slots at the output, so every leg that enters the mirror has just been trimmed to the
standard. The output holds its ratio to ten times the set-resistor current without the slot-to-slot ripple of
plain dynamic element matching. The method follows the thesis "Precision Current Mirror" (Delft University of
Technology, 2010), chapter 3.

```
 VIN --->[vi_amp]----------- common gate G -----------------------------+
            ^ SENSE                                                      |
            |                                      +---------------------+-------------+
      [set_res] <--[cascode_reg IN] <-- node NIN <-+  leg_array (drawn core)           |
       RANGE  |                                    |  12 legs + standard leg           +-- NOUT -->[cascode_out]--> OUT
             RSS                                   |  res_high_po, PMOS, 5 switches/leg|
                [std_ref] -- sink --> CALH <-------+-- NCAL <--[cascode_reg CAL]       |
                   ^ park switch                   +---------+-------------------------+
                   |                                         | S_k, H_k, 5 gates per leg
                   +-- hold lines, PRE    12 x [leg_unit: leg_trim, slow_hold, 2 x level_shift, 2 x gate_drive, switch_decode]
                   +-- TRK (hold-voltage follower) ----------^          FAST (fast or slow calibration)
 CLK, RST_N, RANGE -->[sequencer]-- 26 lines at 1.8 V (kit buffers) ---------+
 [bias_gen] --> 5 uA bias currents, VDREF about VDD - 0.9 V, VTREF (buffered replica of the trim transconductor)
```

The datasheet for placing the IP, with every row's worst, typical and best figure and the main curves, is
doc/datasheet.md.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 4.5 to 5.5 V | analog supply |
| VDDL | supply | 1.62 to 1.98 V | logic supply |
| VSS | ground | 0 V | ground |
| RSS | ground | 0 V | ground return of the set resistor, tied to VSS at the pin |
| VIN | input | 0 to 1.0 V | full scale at 1.0 V |
| OUT | output | 0 to VDD - 1.5 V | 0 to 2 mA (RANGE = 1) or 0 to 200 uA (RANGE = 0) |
| RANGE | input | VDDL logic, static | 1 selects the 2 mA range |
| CLK | input | VDDL logic | 250 kHz, 50 % duty, both edges used |
| RST_N | input | VDDL logic | low holds slot 0; the first rotation after it precharges the hold capacitors |

RSS is a separate pin so that the set-resistor current can be measured on its own. Tie it to VSS.

## Calibration modes

Each leg is calibrated against the standard leg once per rotation (48 us). The loop runs fast (tau 0.31 to
0.56 us at the CI corners) for the first two rotations after reset or a RANGE change, so that every leg
settles from its precharge, and slow (tau 2.9 to 7.8 us) afterwards. Each leg's hold node carries 2.45 pF at
RANGE = 0 and 4.25 pF at RANGE = 1, where a second capacitor joins through a switch in its bottom plate, because
the leg's gain from trim current to leg current is about half as large at RANGE = 0. In the slow mode a 35 pF
capacitor in slow_hold joins the hold node, so the held noise of each calibration falls by about the square
root of the capacitance ratio (15 at RANGE = 0, 9 at RANGE = 1) at the same trim current. Before it joins, that
capacitor has followed the hold voltage through one buffer shared by all legs, so the mode change moves every
leg by the same small step, which cancels in the output's ratio. The sequencer's FAST line selects the mode. It
falls at a falling clock edge, where no hold switch moves.

The standard leg's trim replica takes V_TREF through a filter of 20 to 160 Mohm (over corners) and 40 pF, which follows
V_TREF during the fast rotations and keeps the bias noise out of the slow loop afterwards.

The twelve hold and slow-mode capacitor sets and the filter capacitor take about 0.26 mm2 of MIM beside the
drawn array, so plan for them in the floorplan.

## Results

Every figure below names the run that made it. "Extracted" means the schematic of every block with the drawn
leg_array taken from its capacitance-only extraction, as `signoff run` simulates it; "schematic" means the
xschem netlists with junction areas and estimated wire loads; "estimate" means a .noise estimate, because
ngspice has no periodic noise analysis and its devices are silent in transient. Figures with mismatch are
the worst of the fixed seeds named. Transfer is the mean I(OUT) over rotation 3 divided by ten times the mean
set-resistor current.

The rows of the specification and of the project's own configuration, as judged by the `signoff run` inside
`.ci/run` on a clean clone at commit a9b42d7, pinned to two cores (three corners, three fixed seeds where a row
asks for them).
Its verdict was SIGNOFF PASS, with every row met and all three planted faults caught.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| Calibrated transfer, full scale, typical (function_typ) | 0.99 to 1.01 | 0.99905 | tt, RANGE = 0, seed 2 | extracted |
| Calibrated transfer, full scale, every corner (function_corners) | 0.99 to 1.01 | 0.99878 | ss_cold, RANGE = 0, seed 2 | extracted |
| Gain error at 90 % of full scale, 2 mA range (gain_high) | at most 0.2 % | 0.059 % | ff_hot, seed 2 | extracted |
| Gain error at 90 % of full scale, 200 uA range (gain_low) | at most 0.4 % | 0.130 % | ss_cold, seed 2 | extracted |
| Ripple over rotation 3, full scale (ripple) | at most 0.05 % | 0.026 % | ff_hot, RANGE = 0, seed 3 | extracted |
| Gain-error shift, OUT from 0 V to VDD - 1.5 V, ss_cold (compliance) | at most 0.05 % | 0.0010 % | RANGE = 0 | extracted |
| Output-loop phase margin, 100 pF (out_pm) | at least 55 deg | 64.0 deg | ff_hot, RANGE = 0 | extracted |
| Supply current less the output, 2 mA range, tt (iq) | at most 1.5 mA | 1.052 mA | seed 3 | extracted |
| Model against the transistors on gain error, tt, 90 % of full scale, 2 mA range (model_match) | at most 0.03 % | 0.0021 % | nominal devices | model and extracted |
| Stretch: gain error, 2 mA range | at most 0.1 % | 0.059 % | ff_hot, seed 2 | extracted |
| V-I loop phase margin (vi_pm) | at least 45 deg | 77.5 deg | ff_hot, RANGE = 1 | extracted |
| IN and CAL regulator phase margins (in_pm, cal_pm) | at least 45 deg | 59.2 and 58.9 deg | ff_hot | extracted |
| Bias settling and current after the supply ramp (startup_time, startup_current) | at most 20 us, at least 1 uA | 1.81 us, 3.33 uA | ss_cold | schematic |
| Output-path transfer error at OUT = 0 V, 90 % of full scale (outpath_err_high, outpath_err_low) | at most 0.2 and 0.4 % | 0.00039 and 0.0013 % | ff_hot | extracted |
| Output-path shift over the output range (outpath_shift) | at most 0.05 % | 0.00043 % | ff_hot, RANGE = 0, 5.5 V | extracted |
| Make-before-break overlap (handover_overlap, handover_overlap_max) | 1 to 3.5 ns | 1.34 to 2.50 ns | ff_hot, ss_cold | extracted |
| Handover error (handover_error) | at most 0.02 % | 0.011 % | tt, RANGE = 0 | extracted |
| Hold lead and lag (hold_lead, hold_lag) | at least 2 ns | 3.56 and 3.24 ns | ff_hot | extracted |
| Switching charge at a slot change (handover_charge) | at most 0.05 % | 0.012 % | tt, RANGE = 0 | extracted |
| Trim reach (trim_reach_high, trim_reach_low) | at least 2.1 and 4.2 % | 2.39 and 6.82 % | ss_cold | extracted |
| Settled residual of a 6 sigma leg (trim_residual) | at most 0.005 % | 0.0020 % | ff_hot, RANGE = 1 | extracted |
| Calibration time constant, fast mode (trim_tau) | 0.2 to 0.8 us | 0.31 to 0.56 us | ff_hot, ss_cold | extracted |
| Calibration time constant, slow mode (trim_tau_slow) | at most 9.9 us | 7.75 us | ss_cold, RANGE = 0 | extracted |
| Untrimmed mismatch, 1 sigma, tt (leg_mismatch_high, leg_mismatch_low) | at most 0.25 and 0.5 % | 0.133 and 0.431 % | seeds 2 and 1 | extracted |
| Calibration-loop noise per calibration, slow mode, rms (cal_noise) | at most 0.003 % | 0.0027 % | ff_hot, RANGE = 0 | extracted, estimate |
| Error left by hold droop in the slow mode (droop_error) | at most 0.005 % | 0.0016 % | ff_hot, RANGE = 0 | extracted |
| Sequencer bench failures and unknown outputs after reset (logic_bench, logic_reset) | 0 | 0 and 0 | Icarus | RTL |
| Setup and hold slack of the routed sequencer, slow and fast corners, 5 % derate (flow_setup, flow_hold) | at least 0 ns | 1196.7 and 0.091 ns | | routed layout |
| Routing violations of the sequencer (flow_route) | 0 | 0 | | routed layout |

Five of the 36 whole-circuit runs (all at RANGE = 0) found their operating point only through ngspice's
transient fallback, which signoff notes. Each run starts in reset, which precharges the hold nodes, and their
figures lie among those of the other seeds. The same fallback appeared in earlier runs of the whole bench.

In that run the planted faults were each caught by the row they aim at: the output cascode's body tied to VDD
(outpath_err_high, 0.35 %), a hold capacitor drawn about ten times smaller (trim_tau, 0.079 us against at
least 0.2 us, 10 of 12 runs outside) and sel_cal's late copy taken on the rising edge (logic_bench, 3,995
failures).

`signoff run signoff/leg_array.toml` in the same CI run judged the drawn array alone and ended SIGNOFF PASS:
zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match (91 devices, 93 ports), the
planted layout fault caught by LVS, and the untrimmed spread of the twelve drawn legs at 0.86 of its budget at
worst (ss_cold, RANGE = 0, seed 2). The array takes 402.5 x 222.7 um (89,600 um2) and adds 6.4 pF of wiring
capacitance in all, of which the common gate G carries 0.71 pF and NIN, NCAL and NOUT about 0.14 pF each.

![leg_array layout](doc/leg_array.png)

Each leg is drawn as two halves of two fingers (W 50, L 4), in one row mirrored about its centre, so every leg
and the standard leg share one centroid, with a dummy half at each end. The extraction then holds 169 devices
where five fingers a half gave 263, which makes the whole-circuit run about 12 % faster. The degeneration
resistors stand in one row with dummies, the standard resistor in the middle; they are not in common centroid,
so a linear gradient along that row is not cancelled.

### Output cascode at 5.5 V

The output cascode sits in its own n-well on its source, so its impact-ionisation current at 5.5 V with OUT
near 0 V returns into NOUT instead of adding to OUT. The output-path bench (benches/outpath.sp, nominal devices,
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
CI run above, on the final circuit. The compliance bench run once at 5.5 V (`make crossings` at commit 1bf4ef0, mismatch off) gave a shift of
0.00095 and 0.0010 % at tt and 0.0045 and 0.0017 % at ff_hot (RANGE = 1 and 0).

### Calibration noise and convergence

| cal_noise, slow mode, rms of the leg (estimate) | tt | ss_cold | ff_hot |
|---|---|---|---|
| RANGE = 1 | 0.0018 % | 0.0017 % | 0.0027 % |
| RANGE = 0 | 0.0026 % | 0.0025 % | 0.0027 % |

Run: `signoff sim signoff/mirror.toml cal_noise --corner tt,ss_cold,ff_hot` at commit 1bf4ef0, extracted
array. The bench integrates the noise of the voltage that the hold keeps, the capacitance-weighted mean of the
hold node and the slow-mode capacitor, from 3 kHz (one rotation) up. In the fast mode the same estimate
(`--at slow=0`) is 0.0025 to 0.0051 % at RANGE = 1 and 0.0097 to 0.0116 % at RANGE = 0. In silicon, the
ripple at RANGE = 0 would grow by roughly 3.3 times the slow-mode figure, about 0.009 %, which no transient run
shows.

The whole circuit from reset over five rotations at RANGE = 0, tt, full scale (`signoff sim
signoff/mirror.toml whole --corner tt --at hirange=0 --at fs_frac=1.0 --at rotations=5 --samples 2` at commit
1bf4ef0, extracted array; benches/whole_post.py prints the ripple of each rotation, and the hold changes come
from the hold voltages in the same logs) shows the slow loop converging after the mode change at the start of
rotation 3:

| Seed | Ripple of rotation 1 (precharge, fast) | 2 (fast) | 3 (slow) | 4 (slow) | 5 (slow) |
|---|---|---|---|---|---|
| 1 | 13.4 % | 0.016 % | 0.015 % | 0.0088 % | 0.0095 % |
| 2 | 12.2 % | 0.041 % | 0.016 % | 0.012 % | 0.011 % |

From rotation 3 to 4 the hold voltages moved by -0.11 to -0.01 mV (seed 1) and from rotation 4 to 5 by -0.08
to +0.05 mV, so each slow calibration corrects a part of what the fast rotations left. Seed 2 moves all legs up
together by 0.16 to 0.21 mV and then 0.04 to 0.12 mV, a common step that cancels in the ratio.

The droop bench (benches/droop.sp) holds one leg in its slow-mode hold state at DC, reads the leakage at its
hold node and steps the hold voltage to get the leg's gain. At 125 C the hold node leaks 41 pA, which moves a
leg by 0.0016 % per rotation at RANGE = 0. The slow loop corrects half of that per calibration and leaves
0.0016 % in steady state against its 0.005 % row (droop_error, ff_hot, `signoff sim signoff/mirror.toml droop
--corner tt,ss_cold,ff_hot` at commit ad671cf). At tt and ss_cold the leakage is
about 0.1 pA.

### RANGE change on transistors

RANGE is static in use, but the circuit must recover when it changes. The whole circuit ran eight rotations at
tt, full scale, with RANGE flipped 1 us into rotation 4, each way (`signoff sim signoff/mirror.toml whole
--corner tt --at hirange=1,0 --at fs_frac=1.0 --at rotations=8 --at range_flip=3 --samples 2` at commit
933de33, extracted array, mismatch seeds 1 and 2). The sequencer sees the change two rising edges later, so the
precharge rotation runs from slot 2 of rotation 4 to slot 1 of rotation 5 and the fast rotation to slot 1 of
rotation 6. Each figure is taken against the set-resistor current of its own rotation.

| Rotation | 2 mA to 200 uA, seed 1: transfer, ripple | seed 2 | 200 uA to 2 mA, seed 1 | seed 2 |
|---|---|---|---|---|
| 3 (before) | 1.00008, 0.0042 % | 0.99987, 0.0050 % | 1.00062, 0.011 % | 0.99905, 0.013 % |
| 4 (change, precharge from slot 2) | 1.486, 939 % | 1.420, 877 % | 1.0074, 29.1 % | 1.0109, 29.5 % |
| 5 (precharge to slot 1, then fast) | 0.99695, 3.14 % | 0.99133, 3.53 % | 1.00049, 0.32 % | 1.00038, 0.39 % |
| 6 (fast to slot 1, then slow) | 1.00052, 0.039 % | 0.99833, 0.37 % | 1.00009, 0.0048 % | 0.99987, 0.0047 % |
| 7 (slow) | 1.00060, 0.0073 % | 0.99892, 0.028 % | 1.00008, 0.0044 % | 0.99985, 0.0043 % |
| 8 (slow) | 1.00060, 0.0069 % | 0.99892, 0.021 % | 1.00008, 0.0033 % | 0.99985, 0.0035 % |

Rotation 4 mixes both ranges, so its figures only mark the change. From rotation 7 on, each run gives the
transfer that the same seed gives from reset at the new range (1.00062 and 0.99905 at RANGE = 0, 1.00009 and
0.99987 at RANGE = 1, CI run below) within 0.00014, and a ripple within the specification's 0.05 %. You should
therefore allow three rotations (144 us) after a RANGE change before the output is used. The run of seed 2
that starts at RANGE = 0 found its operating point through ngspice's transient fallback.

### Crossings

`make crossings` runs the short block benches once, outside CI, at the crossings of the specification's ranges.
The slow-and-cold crossing (ss, -40 C, 4.5 V) is the ss_cold corner of CI. Figures are from one `make
crossings` at commit 1bf4ef0, extracted array, nominal devices.

| Crossing | Phase margins out, in, cal, vi (deg) | Handover overlap (ns), error, charge (%) | Trim tau fast, slow (us) | cal_noise, slow (%) | Droop error (%) | Other |
|---|---|---|---|---|---|---|
| ff, 125 C, 4.5 V | 62.9, 58.5, 58.1, 76.6 | 1.32 to 2.01, 0.0078, 0.0086 | 0.30 to 0.49, 7.15 | 0.0024 to 0.0027 | 0.0018 | outpath 0.0012 %, start-up 1.75 us |
| ff, -40 C, 5.5 V | 66.8, 62.3, 61.7, 77.1 | 1.21 to 1.65, 0.011, 0.0075 | 0.22 to 0.33, 4.76 | 0.0016 to 0.0027 | 0.000003 | outpath 0.00046 %, start-up 1.18 us |
| ff devices, high res and cap, 5.5 V, 125 C | 66.6, 62.7, 62.2, 81.6 | 2.10 to 2.71, 0.019, 0.019 | 0.45 to 0.65, 9.59 | 0.0021 to 0.0026 | 0.0027 | outpath 0.0014 % |
| ss devices, low res and cap, 4.5 V, -40 C | 66.6, 62.5, 61.8, 76.5 | 1.21 to 1.75, 0.0082, 0.0051 | 0.22 to 0.38, 5.45 | 0.0022 to 0.0026 | 0.000003 | outpath 0.00069 % |
| tt, 5.5 V, OUT at 0 V | | | | | | outpath 0.00062 %, compliance 0.0010 % |
| ff_hot, 5.5 V, OUT from 0 V | | | | | | compliance 0.0045 % |

Every row is met at every crossing. The slow tau at the high-resistor, high-capacitor crossing (9.59 us) sets
the size of the slow-mode capacitor, and ff_hot at RANGE = 0 sets the noise that it must reach.

### Mismatch: ten seeds

`make mc` runs the whole circuit with ten fixed seeds (1 to 10) at the worst corner of each row in the CI run,
outside CI, extracted array. The figures below come from one `make mc` at commit 12d349e, before the leg array
was redrawn with fewer fingers (same devices, same area). Its make exit status was 1 because each batch also
judges rows that do not apply to it, such as the stretch row at RANGE = 0.

| Row | Corner | Worst | Mean | Sigma | Limit | Misses |
|---|---|---|---|---|---|---|
| gain_high (and its stretch row) | ff_hot, RANGE = 1, 90 % of full scale | 0.060 % (seed 2) | 0.032 % | 0.014 % | 0.2 % (stretch 0.1 %) | none |
| gain_low | ss_cold, RANGE = 0, 90 % of full scale | 0.383 % (seed 6) | 0.100 % | 0.109 % | 0.4 % | none, but seed 6 lies near the limit |
| ripple, RANGE = 1 | ff_hot, full scale | 0.013 % (seed 3) | 0.011 % | 0.003 % | 0.05 % | none |
| ripple, RANGE = 0 | ff_hot, full scale | 0.025 % (seed 3) | 0.019 % | 0.004 % | 0.05 % | none |

Seed 6 at ss_cold and RANGE = 0 has a low ripple (0.017 %), so its error is common to the output legs against
the input leg. Across the ten seeds the transfer follows the net charge that each slot change puts into the
load, about 0.44 % of transfer per pC: seed 6 puts -0.86 pC into the load at each slot change, the other seeds
-0.30 to +0.28 pC (correlation 0.99 over the ten seeds). The charge itself, spread over a 4 us slot, would
move the transfer by only 0.14 % per pC, so the printed charge marks a larger effect of the same slot changes
that is not yet separated, likely a tail after the charge window. It follows the mismatch of the switch
drivers, which the handover bench (nominal devices) does not see. It is not mended, and the 10-seed spread of
gain_low is the figure to watch.

### Figures at typical

At typical, from the same CI run, mismatch seeds 1 to 3 (extracted array):

| Figure | RANGE = 1 | RANGE = 0 |
|---|---|---|
| transfer at full scale | 0.99987 to 1.00009 | 0.99905 to 1.00062 |
| ripple of rotation 1 (precharge), 2 and 3, seed 1 | 2.77, 0.0055, 0.0042 % | 12.4, 0.034, 0.011 % |
| ripple of rotation 3, seeds 1 to 3 | 0.0042 to 0.0059 % | 0.011 to 0.016 % |
| supply current less the output | 1.001 to 1.051 mA | 0.387 to 0.396 mA |
| net charge into the load per slot change, mean and spread over twelve slots, seed 1 | 0.20 pC, 0.25 pC | 0.17 pC, 0.027 pC |
| glitch peak at a slot change, seeds 1 to 3 | 59 to 62 uA | 39 to 55 uA |
| untrimmed spread of twelve legs (legs bench), 1 sigma | 0.102 to 0.133 % | 0.24 to 0.43 % |
| handover overlap, split, error (handover bench) | 1.63 ns, 0.43, 0.0080 % | 1.64 ns, 0.61, 0.011 % |
| trim reach, worst residual, tau fast and slow | 3.05 %, 0.00025 %, 0.31 to 0.39 and 2.9 to 3.6 us | 8.54 %, 0.00025 %, 0.39 to 0.48 and 5.9 to 7.2 us |

Transient runs in ngspice carry no device noise, so no ripple figure above holds calibration noise.

The calibration is shown by the hold voltages of the twelve legs at the end of each of their calibrations
(right) beside the untrimmed spread of twelve legs against the standard (left), from `make plots` at commit
933de33. Each bench draws its own mismatch, so the two panels show the same population, not the same
legs.

![Hold voltages, RANGE = 1](doc/hold_range1.png)
![Hold voltages, RANGE = 0](doc/hold_range0.png)

The set-resistor current itself is not trimmed. The offset of vi_amp's degenerated input pair and the set
resistor's own mismatch move it by a few percent from VIN / 5 kohm (2.6 % below to 2.8 % above over three
seeds at tt in an earlier run). The specification takes every error against ten times the current in the set
resistor, so this lies outside its rows, but a system that needs an absolute current must calibrate it.

### Model

The Python model in model/ holds one function for each mechanism: leg mismatch and what each calibration
leaves, the charge of the hold switch and of the drain switches at each slot change, hold droop from the
leakage at the hold node, kT/C noise and the calibration-loop noise held per calibration, and the rotation
itself. It gives the output current of every slot for any number of rotations, input and range. Its parameters
come from block runs that the model bench makes at the same corner (legs, handover, trim in both modes, droop
and cal_noise), and its noise is an estimate from .noise. The model bench then runs the whole circuit at the
same corner, 90 % of full scale, RANGE = 1, and prints the difference of the gain errors (model_match, CI
figure above).

`make model` at commit 933de33 fitted the parameters at tt, ss_cold and ff_hot and ran the long records (about
12 minutes on 2 cores); at f3895de it printed the same figures. With noise, over 1,000 rotations, the ripple
in steady state is 0.0066 to 0.0115 % on average and 0.0219 % in the worst rotation (ff_hot, RANGE = 0),
against the specification's 0.05 %. The tones at 20.83 kHz (f_clk / 12) and its harmonics stay below 0.0002 %
of full scale. Over 10,000 mismatch draws at each corner, every draw meets gain_high, gain_low and the ripple
of rotation 3 (worst draws 0.0049 %, 0.0171 % and 0.0489 %). The ripple of rotation 3 comes closest to its
limit because the noise held in the fast rotations is only half corrected by then. The model leaves out the
leg-to-leg mismatch of the switching charge, which sets the spread of gain_low in the whole-circuit runs (make
mc above), so its gain_low yield is optimistic. doc/datasheet.md holds the full table, the gain error against
input and the spectrum.

### Sequencer

tb/sequencer_bench.py drives rtl/sequencer.sv in Icarus through cocotb at 250 kHz and checks every output
after every clock edge against a Python model of the leg cycle (tb/sequencer_model.py): sel_in one-hot, sel_cal
on leg s + 1 through slot s and on leg s in its first half, each leg's Gray order, B falling only mid-slot, PRE
in reset and in the first half of every slot of the rotation after reset or a RANGE change, and FAST. RANGE
changes in each half of each of the twelve slots, in reset, inside the precharge and fast rotations and as
pulses that no edge samples. The bench first found that PRE lasted 13 slots after a RANGE change, which is
mended (RANGE change on transistors, above). tb/reset_tb.sv holds RST_N low from time zero with CLK running
and checks all 26 output bits for X or Z at 192 edges after release.

flow/run_flow.py runs the stock OpenROAD flow of sky130hd on the sequencer, one thread, with the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty, a 5 % derate at both and a hold margin of 0.1 ns.
The SDC constrains every output against both clock edges, because the lines change at either edge. It reads
the slack from the flow's final report and the violations from its detailed-routing report.

## Set-up and use

The project needs `signoff`, the sign-off command installed on this kind of machine, with ngspice (with
d_cosim and Icarus), Icarus Verilog, xschem, Magic, KLayout's Python module, Yosys, OpenROAD with
OpenROAD-flow-scripts under $FLOW_HOME and the sky130A PDK under $PDK_ROOT. cocotb and the other Python packages
come from requirements.txt. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. On a fresh machine these two commands set
up and run the design:

```
make typ          # whole circuit at typical, both ranges, three mismatch seeds
make test         # installs requirements.txt, then tests the project's own measurement code
```

`make typ` prints the transfer, gain error, ripple of each rotation and supply current of each run.
CI runs `bash .ci/run`, which installs its packages, runs `make test`, builds the netlists, the sequencer and
the layout, runs `signoff run` on every configuration in signoff/ and prints signoff/pending.

| Target | What it does |
|---|---|
| make typ | whole circuit at tt, full scale, both ranges, three fixed mismatch seeds |
| make corners | every bench at ss_cold and ff_hot |
| make mc | whole circuit with ten fixed mismatch seeds at the worst corner of gain_high, gain_low and ripple |
| make crossings | the short block benches at the crossings of process, supply, temperature and passives |
| make layout | draws leg_array with Magic and runs its DRC, LVS and row (signoff/leg_array.toml) |
| make pex | extracts leg_array and runs the whole circuit at tt on the extraction |
| make layout-plot | the layout picture in doc/ |
| make plots | the hold-voltage plots in doc/ |
| make test | pytest of the measurement code in benches/, doc/, model/, tb/ and flow/ |
| make signoff | the sign-off of mirror.toml, as CI runs it |
| make model | the model's parameters at tt, ss_cold and ff_hot, its long records and its two plots in doc/ |
| make logic | the sequencer's cocotb bench, reset test and OpenROAD flow |
| make datasheet | the model, the curves in doc/ and the row table of doc/datasheet.md from the last make signoff |

## Run time

One whole-circuit run (154 us, three rotations after reset, extracted leg_array, one ngspice thread, KLU)
took 97.6, 99.1, 102.5 and 121.3 s of CPU at tt in four runs of the same deck alone on the machine, and 131.6 s
at ss_cold (RANGE = 1, full scale, seed 1, commit 77581b1's circuit), timed with /usr/bin/time on decks that
`signoff sim` wrote, with SPICE_USERINIT_DIR set to its spice/ folder. The budget is 120 s at tt and 180 s at
ss_cold. The first tt run started while the load average was still near 2 from other work; the other three ran on an idle machine.

`.ci/run` on a clean clone, with a copy of shared/ beside it and an empty HOME, exited 0 in each of these runs:

| Commit | Cores | Wall time | CPU time (user and system, /usr/bin/time) |
|---|---|---|---|
| 8e96a01 | 8 | 17.2 min | 130.5 min |
| 0c67cab | 8 | 19.8 min | 149.8 min |
| aa03b72 | 8 | 21.5 min | 163.7 min |
| 77581b1 | 8 | 15.1 min | 113.5 min |
| 933de33 | 8 | 20.8 min | 152.5 min |
| f638e19 | 2 (`taskset -c 0,1`) | 36.9 min | 72.9 min |
| a9b42d7 | 2 (`taskset -c 0,1`) | 40.0 min | 79.1 min |

The first three ran the circuit before the 200 ns step bound and the leg array with fewer fingers. The last
three add the model bench (block runs and one whole-circuit run), the OpenROAD flow, the logic bench, the
reset test and two more planted faults. On 8 cores, eight ngspice runs at once slow each other, so each
whole-circuit run takes up to twice its CPU time alone (design note "CI took 152.5 CPU minutes on 8 cores").
The runs pinned to two cores, as on the CI machine, took 72.9 and 79.1 CPU minutes and 36.9 and 40.0 minutes of
wall time, with the same figures: about half of the 150 CPU minutes and a third of the 120 minutes that a 2-core
CI machine allows. Most of it is the 36 whole-circuit runs of the locked rows.

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols (leg_array.sch is generated by xschem/leg_array.py) |
| spice/ | hand-written levels above the leaves: leg_unit, mirror_analog, handoff_mirror |
| layout/ | Magic script that draws leg_array |
| benches/ | ngspice decks, the shared stimulus, the post script of the whole-circuit benches and the handover command |
| rtl/ | the sequencer in SystemVerilog and its d_cosim wrapper |
| tb/ | the sequencer's cocotb bench, its Python model of the leg cycle and the reset test |
| flow/ | the OpenROAD flow script, its configuration and constraints |
| model/ | the Python error-and-noise model, its parameter fit, long records and plots |
| signoff/ | sign-off configurations, the specification's locked limits, the crossing corners, the pending list |
| doc/ | datasheet, design review, design notes, plots and their scripts |
| tests/ | pytest of the measurement code; cases/ holds the decks the tests run, faults/ the planted faults |

## Open items

signoff/pending is empty: every row, cell and fault of the specification is built and met. These are known
and not mended:

- gain_low has its largest spread over mismatch seeds (0.383 % at ss_cold, seed 6 of ten, `make mc` at commit 12d349e). It follows
  the net charge of each slot change, and the mechanism behind its slope is not separated. The model leaves
  that mismatch out, so its gain_low yield is optimistic.
- The model does not reproduce the ripple of rotation 3 on transistors (0.0028 % at tt, RANGE = 1, 90 % of
  full scale, nominal devices, against the model's 0.000001 % without noise, model bench in the CI run at
  a9b42d7). The likely cause is the step of
  the hold voltages when the slow-mode capacitors join, which no block bench measures.
- The flow's hold slack is 0.091 ns in the CI run at a9b42d7, met with a thin margin.
- On 8 cores the CI run took 152.5 CPU minutes, over the 150 of the budget, from runs slowing each other
  (Run time above). On 2 cores it took 72.9 and 79.1.
- No RC extraction, and no whole-circuit run with mismatch at the crossings.
