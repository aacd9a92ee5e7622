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
                   +-- hold lines, PRE    12 x [leg_unit: leg_trim, 2 x level_shift, 2 x gate_drive, switch_decode]
 CLK, RST_N, RANGE -->[sequencer]-- 25 lines at 1.8 V (kit buffers) ---------+
 [bias_gen] --> 5 uA bias currents, VDREF about VDD - 0.9 V, VTREF (buffered replica of the trim transconductor)
```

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

Every figure below comes from the schematic (xschem netlists with junction areas and estimated wire loads),
not from a drawn layout, and names the command that made it. Figures with mismatch are the worst of the fixed
seeds named. Transfer is the mean I(OUT) over rotation 3 divided by ten times the mean set-resistor current.

The binding rows of the specification, and the rows of the project's own configuration, as judged by
`signoff run signoff/mirror.toml` (all corners, three fixed mismatch seeds where a row asks for them), which
ended SIGNOFF OPEN because the rows in signoff/pending are not built or not met yet:

| Row | Limit | Worst, schematic | Where |
|---|---|---|---|
| Calibrated transfer, full scale, typical (function_typ) | 0.99 to 1.01 | 0.99958 | tt, RANGE = 0, seed 3 |
| Calibrated transfer, full scale, every corner (function_corners) | 0.99 to 1.01 | 1.0026 | ff_hot, RANGE = 0, seed 1 |
| Gain error at 90 % of full scale, 2 mA range (gain_high) | at most 0.2 % | 0.048 % | ff_hot, seed 3 |
| Gain error at 90 % of full scale, 200 uA range (gain_low) | at most 0.4 % | 0.273 % | ff_hot, seed 1 |
| Ripple over rotation 3, full scale (ripple) | at most 0.05 % | 0.010 % | ss_cold, RANGE = 0, seed 1 |
| Gain-error shift, OUT from 0 V to VDD - 1.5 V (compliance) | at most 0.05 % | 0.016 % | ss_cold, RANGE = 0 |
| Output-loop phase margin, 100 pF (out_pm) | at least 55 deg | 76.0 deg | ff_hot, RANGE = 1 |
| Supply current less the output, 2 mA range (iq) | at most 1.5 mA | 1.058 mA | tt, seed 2 |
| Stretch: gain error, 2 mA range | at most 0.1 % | 0.048 % | ff_hot, seed 3 |
| V-I loop phase margin (vi_pm) | at least 45 deg | 77.4 deg | ff_hot, RANGE = 1 |
| IN and CAL regulator phase margins (in_pm, cal_pm) | at least 45 deg | 69.6 deg | ff_hot, RANGE = 1 |
| Bias settling after the supply ramp (startup_time) | at most 20 us | 1.82 us | ss_cold, 1 us ramp |
| Bias current after start-up (startup_current) | at least 1 uA | 3.33 uA | ss_cold |
| Make-before-break overlap (handover_overlap, handover_overlap_max) | 1 to 3.5 ns | 1.67 to 2.94 ns | ff_hot, ss_cold |
| Handover error (handover_error) | at most 0.02 % | 0.013 % | ss_cold, RANGE = 1 |
| Hold lead and lag (hold_lead, hold_lag) | at least 2 ns | 2.58 and 2.47 ns | ff_hot, RANGE = 0 |
| Switching charge at a slot change (handover_charge) | at most 0.05 % | 0.084 %, not met | tt, RANGE = 0 |
| Trim reach (trim_reach_high, trim_reach_low) | at least 2.1 and 4.2 % | 2.41 and 6.93 % | ss_cold |
| Settled residual of a 6 sigma leg (trim_residual) | at most 0.005 % | 0.027 %, not met | ff_hot, RANGE = 1 |
| Calibration time constant (trim_tau) | 0.2 to 0.8 us | 0.23 to 0.77 us | ss_cold, RANGE = 0 |
| Untrimmed mismatch, 1 sigma (leg_mismatch_high, leg_mismatch_low) | at most 0.25 and 0.5 % | 0.186 and 0.446 % | tt |
| Calibration-loop noise per calibration, rms (cal_noise) | at most 0.003 % | 0.018 %, not met, estimate from .noise | ss_cold, RANGE = 0 |

The model (model_match), the logic bench and reset test, and the sequencer's flow rows are not built, so they
were not measured.

At typical, from the same run, mismatch seed 1 unless said otherwise:

| Figure | RANGE = 1 | RANGE = 0 |
|---|---|---|
| transfer at full scale, seeds 1 to 3 | 0.99982 to 0.99993 | 0.99958 to 0.99986 |
| ripple of rotation 1 (precharge), 2 and 3 | 2.82, 0.0098, 0.0026 % | 7.25, 0.076, 0.0074 % |
| supply current less the output, seeds 1 to 3 | 0.94 to 1.06 mA | 0.35 to 0.38 mA |
| untrimmed spread of twelve legs (legs bench), 1 sigma | 0.12 % | 0.45 % |
| handover overlap, split, error | 1.98 ns, 0.42, 0.0092 % | 1.98 ns, 0.41, 0.011 % |
| trim reach, worst residual, tau | 3.11 %, 0.0005 %, 0.24 to 0.31 us | 8.82 %, 0.0008 %, 0.49 to 0.65 us |
| calibration-loop noise per calibration (estimate from .noise) | 0.0074 % | 0.018 % |

Transient runs in ngspice carry no device noise, so the ripple figures above hold no calibration noise. The
.noise estimate says that at RANGE = 0 the held noise would add roughly 0.06 % peak to peak over twelve
slots; that is not in any transient figure and is listed as open.

The calibration is shown by the hold voltages of the twelve legs at the end of each of their calibrations
(right) beside the untrimmed spread of twelve legs against the standard (left). Each bench draws its own
mismatch, so the two panels show the same population, not the same legs.

![Hold voltages, RANGE = 1](doc/hold_range1.png)
![Hold voltages, RANGE = 0](doc/hold_range0.png)

The set-resistor current itself is not trimmed. Over the three seeds at tt it lies 2.6 % below to 2.8 %
above VIN / 5 kohm. The offset of vi_amp's degenerated input pair is the likely cause, not yet separated
from the set resistor's own mismatch. The specification takes every
error against ten times the current in the set resistor, so this offset lies outside its rows, but a system
that needs an absolute current must calibrate it.

## Set-up and use

The project needs `signoff`, the sign-off command installed on this kind of machine, with ngspice (with
d_cosim and Icarus), Icarus Verilog, xschem and the sky130A PDK under $PDK_ROOT. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. On a fresh machine these two commands set
up and run the design:

```
make typ          # whole circuit at typical, both ranges, three mismatch seeds
make test         # tests of the project's own measurement code
```

`make typ` prints the transfer, gain error, ripple of each rotation and supply current of each run.
CI runs `bash .ci/run`, which installs its packages, runs `make test`, builds the netlists and the sequencer,
runs `signoff run` on every configuration in signoff/ and prints signoff/pending.

| Target | What it does |
|---|---|
| make typ | whole circuit at tt, full scale, both ranges, three fixed mismatch seeds |
| make corners | every bench at ss_cold and ff_hot |
| make mc | whole circuit with the fixed mismatch seeds at every corner |
| make plots | the hold-voltage plots in doc/ |
| make test | pytest of the measurement code in benches/ and doc/ |
| make signoff | the whole sign-off, as CI runs it |
| make layout, pex, model, logic, datasheet | not built yet; each says so and exits 1 |

## Run time

One whole-circuit run (154 us, three rotations after reset, about 950 MOSFETs) takes 245 s of CPU at tt and
219 s at ss_cold on this machine, with one ngspice thread and the KLU solver, timed with /usr/bin/time on a
deck that `signoff sim` wrote. That is over the 2 and 3 minutes that the design budgets; doc/design_notes.md
says why. The full `signoff run signoff/mirror.toml` took 28.4 minutes of wall time and 200 CPU minutes on
8 cores. The whole of `.ci/run` on a clean clone, with that sign-off run in it, took 28.9 minutes of wall
time and 203 CPU minutes on the same 8 cores. On a 2-core machine those CPU minutes alone would take about
100 minutes, close to the 120 minutes that CI allows.

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols (leg_array.sch is generated by xschem/leg_array.py) |
| spice/ | hand-written levels above the leaves: leg_unit, mirror_analog, handoff_mirror |
| benches/ | ngspice decks and the post script of the whole-circuit benches |
| rtl/ | the sequencer in SystemVerilog and its d_cosim wrapper |
| signoff/ | sign-off configuration, the specification's locked limits, the pending list |
| doc/ | design review, design notes, plots and their script |
| tests/ | pytest of the measurement code; cases/ holds the decks the tests run |

## Not built yet

signoff/pending lists every row, cell and fault of the specification that is not built or not met yet. The
Python model, the logic bench and reset test, the OpenROAD flow of the sequencer, the drawn and extracted
leg_array, the four planted faults and the datasheet are not built.
