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
       RANGE  |          ^ VDREF                   |  12 legs + standard leg           +-- NOUT -->[cascode_out]--> OUT
             RSS                                   |  res_high_po, PMOS, 5 switches/leg|              ^ NREF_OUT
                [std_ref] -- sink --> CALH <-------+-- NCAL <--[cascode_reg CAL]       |
                   ^ park switch                   +---------+--------------^----------+
                   |                                         |              NREF_CAL
                   |                                         | S_k, H_k, 5 gates per leg
                   +-- hold lines, PRE    12 x [leg_unit: leg_trim, slow_hold, 2 x level_shift, 2 x gate_drive, switch_decode]
                   +-- TRK (hold-voltage follower) ----------^          FAST (fast or slow calibration)
 CLK, RST_N, RANGE -->[sequencer]-- 26 lines at 1.8 V (kit buffers) ---------+
 [bias_gen] --> 5 uA bias currents, VDREF about VDD - 0.9 V, VTREF (buffered replica of the trim transconductor)
 NIN -->[ref_filter]--> NREF_OUT        NIN -->[ref_filter]--> NREF_CAL
```

OUT's and CAL's drain regulators take NIN as their reference through filters of their own, so one regulator
offset stands between the output legs and the input leg.

The datasheet for placing the IP, with every row's worst, typical and best figure, the operating modes and the
main curves, is doc/datasheet.md. The design review (doc/design_review.rst) lists every fault found in the plan
and the built circuit, and doc/design_notes.md keeps each design failure with its cause and fix.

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


## Results

"Extracted" means the schematic of every block with the drawn leg_array taken from its capacitance-only
extraction, as `signoff run` simulates it; "schematic" means the xschem netlists with junction areas and
estimated wire loads; "estimate" means a .noise estimate, because ngspice has no periodic noise analysis and
its devices are silent in transient. Figures with mismatch are the worst of the fixed seeds named. Transfer is
the mean I(OUT) over rotation 3 divided by ten times the mean set-resistor current.

The table holds the rows as judged by the `signoff run` inside `.ci/run` on a clean clone at commit 39c758b,
on two cores (three corners, three fixed seeds where a row asks for them; the regulator rows at tt only in that
run). Every row of the specification is met. The verdict was SIGNOFF FAIL on two of the project's own rows,
which now stand in signoff/pending (Open items), and the regulator rows now run at every corner.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| Calibrated transfer, full scale, typical (function_typ) | 0.99 to 1.01 | 0.99981 | tt, RANGE = 0, seed 2 | extracted |
| Calibrated transfer, full scale, every corner (function_corners) | 0.99 to 1.01 | 1.0007 | ff_hot, RANGE = 1, seed 1 | extracted |
| Gain error at 90 % of full scale, 2 mA range (gain_high) | at most 0.2 % | 0.037 % | ff_hot, seed 1 | extracted |
| Gain error at 90 % of full scale, 200 uA range (gain_low) | at most 0.4 % | 0.021 % | tt, seed 2 | extracted |
| Ripple over rotation 3, full scale (ripple) | at most 0.05 % | 0.042 % | ss_cold, RANGE = 0, seed 1 | extracted |
| Gain-error shift, OUT from 0 V to VDD - 1.5 V, ss_cold (compliance) | at most 0.05 % | 0.0010 % | RANGE = 0 | extracted |
| Output-loop phase margin, 100 pF (out_pm) | at least 55 deg | 61.1 deg | ff_hot, RANGE = 0 | extracted |
| Supply current less the output, 2 mA range, tt (iq) | at most 1.5 mA | 1.090 mA | seed 3 | extracted |
| Model against the transistors on gain error, tt, 90 % of full scale, 200 uA range, OUT reference lifted about 28 mV (model_match) | at most 0.03 % | 0.0034 % | nominal devices | model and extracted |
| Stretch: gain error, 2 mA range | at most 0.1 % | 0.037 % | ff_hot, seed 1 | extracted |
| V-I loop phase margin (vi_pm) | at least 45 deg | 77.4 deg | ff_hot, RANGE = 1 | extracted |
| IN and CAL regulator phase margins (in_pm, cal_pm) | at least 45 deg | 63.2 and 55.7 deg | ff_hot | extracted |
| Bias settling and current after the supply ramp (startup_time, startup_current) | at most 20 us, at least 1 uA | 1.81 us, 3.33 uA | ss_cold | schematic |
| Output-path transfer error at OUT = 0 V, 90 % of full scale (outpath_err_high, outpath_err_low) | at most 0.2 and 0.4 % | 0.0024 and 0.0020 % | ff_hot, 5.5 V | extracted |
| Output-path shift over the output range (outpath_shift) | at most 0.05 % | 0.0007 % | ff_hot, RANGE = 0, 5.5 V | extracted |
| V(NOUT) - V(NIN), 200 uA range, each of 5 samples (reg_offset_low) | at most 14.8 mV | 1.55 mV (2.21 mV over three corners) | tt, seed 3 | extracted |
| V(NOUT) - V(NIN), 2 mA range, each of 5 samples (reg_offset_high) | at most 0.90 mV | 0.89 mV (1.03 mV at ff_hot, pending) | tt, seed 3 | extracted |
| Make-before-break overlap (handover_overlap, handover_overlap_max) | 1 to 3.5 ns | 1.35 to 2.50 ns | ff_hot, ss_cold | extracted |
| Handover error (handover_error) | at most 0.02 % | 0.012 % | tt, RANGE = 0 | extracted |
| Hold lead and lag (hold_lead, hold_lag) | at least 2 ns | 3.56 and 3.24 ns | ff_hot | extracted |
| Switching charge at a slot change (handover_charge) | at most 0.05 % | 0.014 % | tt, RANGE = 0 | extracted |
| Trim reach (trim_reach_high, trim_reach_low) | at least 2.1 and 4.2 % | 2.39 and 6.82 % | ss_cold | extracted |
| Settled residual of a 6 sigma leg (trim_residual) | at most 0.005 % | 0.0021 % | ff_hot, RANGE = 1 | extracted |
| Calibration time constant, fast mode (trim_tau) | 0.2 to 0.8 us | 0.32 to 0.48 us | ff_hot | extracted |
| Calibration time constant, slow mode (trim_tau_slow) | at most 9.9 us | 7.69 us | ss_cold, RANGE = 0 | extracted |
| Untrimmed mismatch, 1 sigma, tt (leg_mismatch_high, leg_mismatch_low) | at most 0.25 and 0.5 % | 0.178 and 0.508 % (missed, pending) | seeds 3 and 1 | extracted |
| Calibration-loop noise per calibration, slow mode, rms (cal_noise) | at most 0.003 % | 0.0028 % | ff_hot, RANGE = 1 | extracted, estimate |
| Error left by hold droop in the slow mode (droop_error) | at most 0.005 % | 0.0019 % | ff_hot, RANGE = 0 | extracted |
| Sequencer bench failures and unknown outputs after reset (logic_bench, logic_reset) | 0 | 0 and 0 | Icarus | RTL |
| Setup and hold slack of the routed sequencer, three corners, 5 % derate (flow_setup, flow_hold) | at least 0 ns | 1196.1 and 0.093 ns | | routed layout |
| Routing violations of the sequencer (flow_route) | 0 | 0 | | routed layout |

No whole-circuit or compliance run reached its operating point through ngspice's transient fallback. The
four planted faults were each caught by the row they aim at: the output cascode's body tied to VDD
(outpath_err_high, 0.35 %), a hold capacitor drawn about ten times smaller (trim_tau, 0.080 us against at
least 0.2 us), sel_cal's late copy taken on the rising edge (logic_bench, 4,290 failures) and one folding
source of the output regulator drawn at L 8 instead of L 10 (reg_offset_low, 26.2 to 29.4 mV against 14.8 mV;
the same slip moves the model's gain error at 90 % of full scale, RANGE = 0, tt, from -0.014 % to -0.144 %).

`signoff run signoff/leg_array.toml` in the same CI run judged the drawn array alone and ended SIGNOFF PASS:
zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match, the planted layout fault
caught by LVS, and the untrimmed spread of the twelve drawn legs within its budget. The array takes
402.5 x 222.7 um (89,640 um2); doc/datasheet.md describes its drawing.

![leg_array layout](doc/leg_array.png)

## Accuracy over mismatch

`make mc` runs the whole circuit with ten fixed mismatch seeds at the worst corner of each row in the last
sign-off run, and `make mc MC_SEED=2` draws a second set of ten; `make mc-table` pools the sets. The figures
below come from both sets at commit 39c758b, extracted array, 90 % of full scale for the gain rows and full
scale for the ripple. The goal is |mean| + 3 sigma of the signed error (transfer - 1) within half of each limit,
and the same for the ripple with the calibration noise estimate added, which no transient run carries.

Gain error, 2 mA range, ff_hot (gain_high):

| Set | Seed | Transfer - 1 (%) | Ripple (%) | V(NOUT) - V(NIN) (mV) | V(NCAL) - V(NIN) (mV) |
|---|---|---|---|---|---|
| 1 | 10001 | +0.0219 | 0.0045 | -2.41 | -2.06 |
| 1 | 10002 | -0.0243 | 0.0119 | +2.34 | +0.08 |
| 1 | 10003 | +0.0023 | 0.0095 | -0.02 | +1.83 |
| 1 | 10004 | +0.0198 | 0.0196 | -1.50 | -0.26 |
| 1 | 10005 | +0.0323 | 0.0107 | -2.21 | +0.91 |
| 1 | 10006 | +0.0047 | 0.0091 | -0.06 | +1.52 |
| 1 | 10007 | +0.0269 | 0.0093 | -2.05 | +2.23 |
| 1 | 10008 | -0.0002 | 0.0131 | +0.59 | +1.45 |
| 1 | 10009 | +0.0387 | 0.0065 | -2.69 | -2.46 |
| 1 | 10010 | +0.0051 | 0.0085 | -0.10 | -2.06 |
| 2 | 20001 | -0.0320 | 0.0102 | +2.63 | +1.42 |
| 2 | 20002 | +0.0060 | 0.0055 | -0.41 | +0.75 |
| 2 | 20003 | -0.0046 | 0.0062 | +0.75 | -0.34 |
| 2 | 20004 | +0.0143 | 0.0137 | -0.82 | -0.93 |
| 2 | 20005 | -0.0119 | 0.0096 | +1.43 | -1.55 |
| 2 | 20006 | -0.0107 | 0.0142 | +1.11 | +2.55 |
| 2 | 20007 | -0.0089 | 0.0078 | +1.30 | -0.65 |
| 2 | 20008 | +0.0108 | 0.0082 | -0.65 | +0.84 |
| 2 | 20009 | -0.0082 | 0.0147 | +1.46 | +0.84 |
| 2 | 20010 | +0.0152 | 0.0044 | -1.25 | -0.52 |

Gain error, 200 uA range, ss_cold (gain_low):

| Set | Seed | Transfer - 1 (%) | Ripple (%) | V(NOUT) - V(NIN) (mV) | V(NCAL) - V(NIN) (mV) |
|---|---|---|---|---|---|
| 1 | 10001 | -0.0066 | 0.0248 | -2.81 | -2.06 |
| 1 | 10002 | -0.0127 | 0.0120 | +3.02 | -0.97 |
| 1 | 10003 | -0.0182 | 0.0215 | +0.23 | +3.03 |
| 1 | 10004 | +0.0088 | 0.0463 | -0.18 | +0.17 |
| 1 | 10005 | +0.0070 | 0.0142 | -3.91 | +1.76 |
| 1 | 10006 | -0.0153 | 0.0068 | +1.27 | +2.70 |
| 1 | 10007 | +0.0038 | 0.0130 | -3.25 | +2.28 |
| 1 | 10008 | +0.0029 | 0.0187 | -1.34 | +0.23 |
| 1 | 10009 | -0.0009 | 0.0180 | -2.67 | -6.91 |
| 1 | 10010 | -0.0060 | 0.0163 | -0.43 | -3.75 |
| 2 | 20001 | -0.0181 | 0.0095 | +3.39 | +2.26 |
| 2 | 20002 | -0.0232 | 0.0246 | +0.67 | +0.27 |
| 2 | 20003 | -0.0277 | 0.0213 | +1.91 | +0.82 |
| 2 | 20004 | +0.0011 | 0.0194 | -1.54 | -0.94 |
| 2 | 20005 | -0.0112 | 0.0156 | +1.57 | -1.17 |
| 2 | 20006 | -0.0144 | 0.0166 | +2.46 | +4.06 |
| 2 | 20007 | -0.0256 | 0.0118 | +3.55 | +0.18 |
| 2 | 20008 | -0.0095 | 0.0200 | -1.93 | +1.26 |
| 2 | 20009 | -0.0092 | 0.0288 | +2.64 | +3.55 |
| 2 | 20010 | -0.0164 | 0.0237 | -0.73 | +0.04 |

| Figure over 20 seeds | Mean | Sigma | \|mean\| + 3 sigma | Noise estimate added | Half the limit | |
|---|---|---|---|---|---|---|
| Signed gain error, 2 mA range, ff_hot | +0.0049 % | 0.0183 % | 0.060 % | | 0.1 % | met |
| Signed gain error, 200 uA range, ss_cold | -0.0096 % | 0.0107 % | 0.042 % | | 0.2 % | met |
| Ripple, 2 mA range, ff_hot | 0.0122 % | 0.0039 % | 0.024 % | 0.033 % | 0.025 % | missed |
| Ripple, 200 uA range, ff_hot | 0.0167 % | 0.0066 % | 0.037 % | 0.045 % | 0.025 % | missed |
| Ripple, 200 uA range, ss_cold | 0.0181 % | 0.0083 % | 0.043 % | 0.051 % | 0.025 % | missed |

Every seed meets every row of the specification. The worst ripple at full scale is 0.043 % (ss_cold, 200 uA
range, seed 10004), and V(NOUT) - V(NIN) stays within -3.9 to +3.6 mV over all five batches, where seed 6 of the earlier circuit sat at
+110 mV and read 0.381 % on gain_low. The noise estimate is 3.3 times the slow-mode held noise of 0.0027 %
(cal_noise, ff_hot) for each ripple. The gain rows meet their goal. The ripple misses it in both ranges: most of
the ripple of rotation 3 is the common step where the slow-mode capacitors join, which each slow calibration
removes one leg per slot (datasheet, Calibration modes); a per-leg join made it worse and was not kept
(doc/design_notes.md).

The model's spread over 10,000 draws (`make model` at commit 39c758b) beside the same seeds:

| Signed gain error at 90 % | make mc, 20 seeds: mean, sigma | Model, 10,000 draws: mean, sigma |
|---|---|---|
| 2 mA range, ff_hot | +0.0049 %, 0.0183 % | +0.0032 %, 0.0340 % |
| 200 uA range, ss_cold | -0.0096 %, 0.0107 % | -0.0096 %, 0.0136 % |

At ff_hot in the 2 mA range the model's sigma is 1.9 times that of the transistors. Its drain-offset sigma comes
from eight mismatch samples of the regulator bench (2.5 mV), where the whole runs show 1.6 mV over these 20
seeds, and its gain per mV of offset, from the regulator bench at DC, is -0.0133 % against -0.0111 % from the
whole bench. The regulator bench's own 20-sample run at ff_hot gives 0.79 mV, so the three estimates of this
sigma do not agree yet, and the cause is not found. In the 200 uA range the two agree within a factor of 1.3.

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
| make mc | whole circuit with ten fixed mismatch seeds at the worst corner of gain_high, gain_low and ripple (MC_SEED draws another set) |
| make mc-table | each seed's signed error and V(NOUT) - V(NIN), and \|mean\| + 3 sigma against half of each limit |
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

One whole-circuit run (154 us, three rotations after reset, extracted leg_array, one ngspice thread, KLU) took
98 to 121 s of CPU at tt and 132 s at ss_cold alone on the machine (commit 77581b1's circuit), against a budget
of 120 s at tt and 180 s at ss_cold.

`.ci/run` on a clean clone, with a copy of shared/ beside it and an empty HOME, gave these times:

| Commit | Cores | Wall time | CPU time (user and system, /usr/bin/time) | Exit |
|---|---|---|---|---|
| f638e19 | 2 (`taskset -c 0,1`) | 36.9 min | 72.9 min | 0 |
| a9b42d7 | 2 (`taskset -c 0,1`) | 40.0 min | 79.1 min | 0 |
| 39c758b | 2 (`taskset -c 0,1`), six other cores busy with make mc and make model | 62.4 min | 123.1 min | 1 |
| 9a46722 | 8 | 16.9 min | 124.6 min | 0 |
| 4f20696 (docs after 9a46722) | 2 (`taskset -c 0,1`), idle machine, `git clone . /tmp/clean` without shared/ beside it | 61.5 min | 121.4 min | 0 |

The run at 9a46722 ended SIGNOFF PASS for leg_array and SIGNOFF OPEN for mirror, open only on the two rows in
signoff/pending, with all four planted faults caught. At 39c758b, runs on the other six cores slowed each ngspice run, as on 8 cores (design note "CI took 152.5 CPU
minutes on 8 cores"), so its CPU time is high, and the 8-core run at 9a46722 is inflated the same way. The quiet 2-core run at 4f20696 took 121.4 CPU minutes
and 61.5 minutes of wall time, within the 150 and 120 that a 2-core CI machine allows; with no shared/ beside
that clone, its lock check was not applicable. Most of the time is the 36 whole-circuit runs of the locked rows;
the model bench, with its mismatch samples, adds about 10 CPU minutes.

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
| doc/ | datasheet, design review, design notes, plots and their scripts, the table of make mc's seeds |
| tests/ | pytest of the measurement code; cases/ holds the decks the tests run, faults/ the planted faults |


## Open items

signoff/pending holds two of the project's own rows that are not met. Every row of the specification is met.

- reg_offset_high: at ff_hot in the 2 mA range each leg sits 0.02 V above its saturation voltage, so the gain
  error moves by 0.011 % of full scale per mV of V(NOUT) - V(NIN), and the remaining regulator's offset (sigma
  0.79 mV) costs about 0.026 % at 3 sigma against the plan's 0.01 % share. Three pair sizes were tried; the fix
  is more leg headroom.
- leg_mismatch_low: the new devices re-drew every mismatch sample, and sample 1 reads 0.508 % against 0.5 %.
- The ripple's goal of mean plus three sigma within half the limit is missed in both ranges (Accuracy over
  mismatch), from the common join step of the slow-mode capacitors. A follower with a smaller offset in std_ref
  is the fix that is not yet done.
- The model's spread of gain_high at ff_hot is 1.9 times that of the transistors, and its drain-offset sigma
  disagrees with the regulator bench's own 20-sample run.
- The flow's hold slack is 0.093 ns, met with a thin margin.
- No RC extraction, no whole-circuit run with mismatch at the crossings, and the crossings have not been run
  since the drain regulators changed.
