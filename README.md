# handoff-mirror

handoff-mirror is a precision current-output IP for an industrial analog-output chip on SKY130. An input
voltage of 0 to 1.0 V sets a current of 0 to 2 mA (RANGE = 1) or 0 to 200 uA (RANGE = 0) at the OUT pin, with
an over-range to 1.2 V and 120 % of full scale. EN powers it down to a high-impedance output, and ALARM flags
an output that cannot hold its current, such as an open load.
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
                   +-- TRK (hold-voltage follower) ----------^          FAST (fast or slow calibration), TRACK5
 CLK, RST_N, RANGE, EN -->[sequencer]-- 26 lines at 1.8 V (kit buffers) -----+
                          ^ ALM        +--> ALARM (kit buffer)
 [out_alarm] on NOUT, OUT and the output cascode's gate: comparator, shunt, detector, ALM at 1.8 V
 [bias_gen] --> 5 uA bias currents, VDREF about VDD - 0.9 V, VTREF (buffered replica of the trim transconductor)
 [dref_clamp] G --> VDREF: pulls VDREF down to follow the common gate at high leg current
 [follower_store] CALH, TRK --> TRKG: the follower's offset store; TRACK5 (FAST and not PRE) to the slow-mode capacitors
 NIN -->[ref_filter]--> NREF_OUT        NIN -->[ref_filter]--> NREF_CAL
 EN -->[level_shift]--> EN5, EN5B: power-down switches in every biased block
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
| VIN | input | 0 to 1.2 V | full scale at 1.0 V, over-range to 120 % of full scale |
| OUT | output | 0 to VDD - 1.5 V (VDD - 1.6 V at 120 %) | 0 to 2 mA (RANGE = 1) or 0 to 200 uA (RANGE = 0) |
| RANGE | input | VDDL logic, static | 1 selects the 2 mA range |
| CLK | input | VDDL logic | 250 kHz, 50 % duty, both edges used |
| RST_N | input | VDDL logic | low holds slot 0; the first rotation after it precharges the hold capacitors |
| EN | input | VDDL logic | low powers the IP down and holds the sequencer in reset; rising EN wakes it as after reset |
| ALARM | output | VDDL logic | high while the output cannot hold its current, masked for two rotations after reset, wake-up or a RANGE change |

RSS is a separate pin so that the set-resistor current can be measured on its own. Tie it to VSS.


## Results

"Extracted" means the schematic of every block with the drawn leg_array taken from its capacitance-only
extraction, as `signoff run` simulates it; "schematic" means the xschem netlists with junction areas and
estimated wire loads; "estimate" means a .noise estimate, because ngspice has no periodic noise analysis and
its devices are silent in transient. Figures with mismatch are the worst of the fixed seeds named. Transfer is
the mean I(OUT) over rotation 3 divided by ten times the mean set-resistor current.

The table holds the rows as judged by the `signoff run` inside `.ci/run` on a clean clone at commit 803f654,
on eight cores (three corners, three fixed seeds where a row asks for them). Every row of the specification is
met, and so is every row of the modes. The verdict was SIGNOFF OPEN, open only on two of the project's own rows,
which stand in signoff/pending (Open items).

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| Calibrated transfer, full scale, typical (function_typ) | 0.99 to 1.01 | 0.99989 | tt, RANGE = 0, seed 1 | extracted |
| Calibrated transfer, full scale, every corner (function_corners) | 0.99 to 1.01 | 0.99989 | tt, RANGE = 0, seed 1 | extracted |
| Gain error at 90 % of full scale, 2 mA range (gain_high) | at most 0.2 % | 0.0061 % | ss_cold, seed 2 | extracted |
| Gain error at 90 % of full scale, 200 uA range (gain_low) | at most 0.4 % | 0.012 % | tt, seed 1 | extracted |
| Ripple over rotation 3, full scale (ripple) | at most 0.05 % | 0.017 % | ff_hot, RANGE = 0, seed 1 | extracted |
| Gain-error shift, OUT from 0 V to VDD - 1.5 V, ss_cold (compliance) | at most 0.05 % | 0.0059 % | RANGE = 0 | extracted |
| Output-loop phase margin, 100 pF (out_pm) | at least 55 deg | 59.1 deg | ff_hot, RANGE = 0 | extracted |
| Supply current less the output, 2 mA range, tt (iq) | at most 1.5 mA | 1.034 mA | seed 3 | extracted |
| Model against the transistors on gain error, tt, 90 % of full scale, 200 uA range, OUT reference lifted about 28 mV (model_match) | at most 0.03 % | 0.0058 % | nominal devices | model and extracted |
| Stretch: gain error, 2 mA range | at most 0.1 % | 0.0061 % | ss_cold, seed 2 | extracted |
| V-I loop phase margin (vi_pm) | at least 45 deg | 74.9 deg | ff_hot, RANGE = 1 | extracted |
| IN and CAL regulator phase margins (in_pm, cal_pm) | at least 45 deg | 63.2 and 55.8 deg | ff_hot | extracted |
| Bias settling and current after the supply ramp (startup_time, startup_current) | at most 20 us, at least 1 uA | 1.81 us, 3.33 uA | ss_cold | schematic |
| Output-path transfer error at OUT = 0 V, 90 % of full scale (outpath_err_high, outpath_err_low) | at most 0.2 and 0.4 % | 0.00055 and 0.0021 % | ff_hot, 5.5 V | extracted |
| Output-path shift over the output range (outpath_shift) | at most 0.05 % | 0.0008 % | ff_hot, RANGE = 0, 5.5 V | extracted |
| V(NOUT) - V(NIN), 200 uA range, each of 5 samples (reg_offset_low) | at most 14.8 mV | 5.95 mV | ff_hot, seed 4 | extracted |
| V(NOUT) - V(NIN), 2 mA range, each of 5 samples (reg_offset_high) | at most 0.90 mV | 3.34 mV (missed, pending) | ff_hot, seed 4 | extracted |
| Make-before-break overlap (handover_overlap, handover_overlap_max) | 1 to 3.5 ns | 1.35 to 2.50 ns | ff_hot, ss_cold | extracted |
| Handover error (handover_error) | at most 0.02 % | 0.012 % | ss_cold, RANGE = 0 | extracted |
| Hold lead and lag (hold_lead, hold_lag) | at least 2 ns | 3.53 and 3.24 ns | ff_hot | extracted |
| Switching charge at a slot change (handover_charge) | at most 0.05 % | 0.013 % | tt, RANGE = 0 | extracted |
| Trim reach (trim_reach_high, trim_reach_low) | at least 2.1 and 4.2 % | 2.38 and 6.79 % | ss_cold | extracted |
| Settled residual of a 6 sigma leg (trim_residual) | at most 0.005 % | 0.00083 % | ff_hot, RANGE = 1 | extracted |
| Calibration time constant, fast mode (trim_tau) | 0.2 to 0.8 us | 0.31 to 0.55 us | ff_hot, ss_cold | extracted |
| Calibration time constant, slow mode (trim_tau_slow) | at most 9.9 us | 7.90 us | ss_cold, RANGE = 0 | extracted |
| Untrimmed mismatch, 1 sigma, tt (leg_mismatch_high, leg_mismatch_low) | at most 0.25 and 0.5 % | 0.187 and 0.540 % (missed, pending) | seeds 3 and 1 | extracted |
| Calibration-loop noise per calibration, slow mode, rms (cal_noise) | at most 0.003 % | 0.0027 % | ff_hot, RANGE = 0 | extracted, estimate |
| Error left by hold droop in the slow mode (droop_error) | at most 0.005 % | 0.0019 % | ff_hot, RANGE = 0 | extracted |
| V(TRK) - V(CALH) after the follower's offset store, each of 3 samples (follower_offset) | at most 0.3 mV | 0.070 mV | tt, seed 1 | schematic |
| Ripple over rotation 3 with the follower's offset moved by +3.2 mV, ss_cold, 200 uA range (ripple_follower_offset) | at most 0.05 % | 0.017 % | seed 1 | extracted |
| Sequencer bench failures and unknown outputs after reset (logic_bench, logic_reset) | 0 | 0 and 0 | Icarus, eight cocotb tests | RTL |
| Setup and hold slack of the routed sequencer, three corners, 5 % derate (flow_setup, flow_hold) | at least 0 ns | 395.96 and 0.095 ns | | routed layout |
| Routing violations of the sequencer (flow_route) | 0 | 0 | | routed layout |

The rows of the modes, from the same run (nominal devices; the datasheet's Modes section gives each in full):

| Row | Limit | Worst | Where |
|---|---|---|---|
| Supply current with EN low, VIN = 1.2 V, CLK running (powerdown_iq_typ, powerdown_iq_hot) | 1 uA at tt, 20 uA at ff_hot | 0.0041 and 0.454 uA | RANGE = 1 |
| OUT leakage with EN low, 0 V and VDD - 1.5 V (powerdown_leak) | at most 100 nA | 18.4 nA | ff_hot, RANGE = 0 |
| Bias settling and current after EN rises (wake_bias_time, wake_bias_current) | at most 20 us, at least 1 uA | 2.00 us, 3.33 uA | ss_cold |
| EN rising to the start of rotation 3 (wake_start) | at most 120 us | 105 us | every corner, both ranges |
| Gain error at 120 % of full scale after EN rises (gain_over_high, gain_over_low) | at most 0.2 and 0.4 % | 0.0042 and 0.0067 % | ss_cold, tt |
| Gain error at 110 % of full scale, tt (gain_over110_high, gain_over110_low) | at most 0.2 and 0.4 % | 0.0024 and 0.0076 % | |
| Output-path shift and error at 120 % with OUT to VDD - 1.6 V (outpath_over_shift, outpath_over_err_high, outpath_over_err_low) | at most 0.05, 0.2 and 0.4 % | 0.00072, 0.00044 and 0.0012 % | ff_hot |
| ALARM at the pin after OUT passes VDD - 1.0 V, open at 120 % (open_alarm_delay) | at most 10 us | 3.88 us | ss_cold, RANGE = 1 |
| Gain error and ripple over rotation 5 after the open (open_gain_high, open_gain_low, open_ripple) | at most 0.2, 0.4 and 0.05 % | 0.0047, 0.0054 and 0.021 % | ss_cold, tt, ss_cold |
| Detector after OUT passes VDD - 1.0 V, open at 5 % (alarm_delay) | at most 6 us | 0 us (it rises first) | every corner |
| Detector with OUT at its compliance limit, 1, 100 and 120 % (alarm_never, alarm_trip_margin) | at most 0.16 V, at least 50 mV | below 0.1 uV, 173.5 mV | ss_cold, 100 %, RANGE = 1 |
| Current that the alarm takes from NOUT in compliance (alarm_shunt) | at most 10 ppm of full scale | 4.82 ppm | ff_hot, 1 %, RANGE = 0 |
| V(NOUT) - V(NIN) while open and after the return, 5 % (alarm_nout_mv, alarm_return_mv) | at most 100 mV | 86.4 and 99.1 mV | ff_hot |

No whole-circuit or compliance run reached its operating point through ngspice's transient fallback; the six
wake-up runs that start powered down found theirs by gmin stepping after dynamic gmin stepping failed. The
seven planted faults were each caught by the row they aim at: the output cascode's body tied to VDD
(outpath_err_high, 0.45 %), a hold capacitor drawn about ten times smaller (trim_tau, 0.081 us against at
least 0.2 us), sel_cal's late copy taken on the rising edge (logic_bench, 5,048 failures), one folding source
of the output regulator drawn at L 8 instead of L 10 (reg_offset_low, 14.7 to 37.3 mV against 14.8 mV), the
regulators' power-down pull-up wired to the bias line (powerdown_iq_typ, 830 uA), the alarm comparator's
inputs swapped (alarm_never, 1.98 V) and the alarm filter passing one edge (logic_bench, 11 failures).

`signoff run signoff/leg_array.toml` in the same CI run judged the drawn array alone and ended SIGNOFF PASS:
zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match, the planted layout fault
caught by LVS, and the untrimmed spread of the twelve drawn legs within its budget. The array takes
402.5 x 222.7 um (89,640 um2); doc/datasheet.md describes its drawing.

![leg_array layout](doc/leg_array.png)

## Accuracy over mismatch

`make mc` runs the whole circuit with ten fixed mismatch seeds at the worst corner of each row in the last
sign-off run, and `make mc MC_SEED=2` draws a second set of ten; `make mc-table` pools the sets. The figures
below come from both sets at commit 26b9069, extracted array, 90 % of full scale for the gain rows and full
scale for the ripple. The goal is |mean| + 3 sigma of the signed error (transfer - 1) within half of each limit,
and the same for the ripple with the calibration noise estimate added, which no transient run carries.

Gain error, 2 mA range, ff_hot (gain_high):

| Set | Seed | Transfer - 1 (%) | Ripple (%) | V(NOUT) - V(NIN) (mV) | V(NCAL) - V(NIN) (mV) |
|---|---|---|---|---|---|
| 1 | 10001 | +0.0046 | 0.0037 | -0.95 | -2.66 |
| 1 | 10002 | +0.0004 | 0.0045 | +0.17 | -0.71 |
| 1 | 10003 | -0.0020 | 0.0062 | +0.72 | +3.22 |
| 1 | 10004 | +0.0009 | 0.0048 | +0.23 | +1.27 |
| 1 | 10005 | +0.0037 | 0.0058 | -0.71 | -1.99 |
| 1 | 10006 | -0.0076 | 0.0040 | +2.60 | +0.10 |
| 1 | 10007 | -0.0031 | 0.0051 | +1.51 | -1.82 |
| 1 | 10008 | -0.0035 | 0.0046 | +1.48 | -0.99 |
| 1 | 10009 | -0.0059 | 0.0036 | +2.24 | +0.76 |
| 1 | 10010 | -0.0058 | 0.0055 | +2.31 | -1.57 |
| 2 | 20001 | +0.0014 | 0.0042 | +0.16 | -1.99 |
| 2 | 20002 | +0.0122 | 0.0063 | -3.17 | +0.17 |
| 2 | 20003 | -0.0036 | 0.0055 | +1.34 | +0.65 |
| 2 | 20004 | -0.0062 | 0.0056 | +2.16 | -1.53 |
| 2 | 20005 | +0.0065 | 0.0055 | -1.69 | -0.87 |
| 2 | 20006 | -0.0062 | 0.0056 | +1.95 | +1.02 |
| 2 | 20007 | -0.0095 | 0.0039 | +3.28 | -1.34 |
| 2 | 20008 | -0.0042 | 0.0052 | +1.77 | +1.42 |
| 2 | 20009 | +0.0122 | 0.0066 | -3.49 | +3.71 |
| 2 | 20010 | +0.0085 | 0.0057 | -2.24 | -0.56 |

Gain error, 200 uA range, ss_cold (gain_low):

| Set | Seed | Transfer - 1 (%) | Ripple (%) | V(NOUT) - V(NIN) (mV) | V(NCAL) - V(NIN) (mV) |
|---|---|---|---|---|---|
| 1 | 10001 | +0.0010 | 0.0143 | -1.53 | -5.42 |
| 1 | 10002 | -0.0081 | 0.0132 | -0.17 | -0.08 |
| 1 | 10003 | -0.0199 | 0.0155 | +2.52 | +5.11 |
| 1 | 10004 | -0.0074 | 0.0200 | -0.79 | +1.90 |
| 1 | 10005 | -0.0076 | 0.0158 | -0.04 | -3.44 |
| 1 | 10006 | -0.0208 | 0.0077 | +3.44 | -0.16 |
| 1 | 10007 | -0.0131 | 0.0132 | +2.11 | -1.80 |
| 1 | 10008 | -0.0260 | 0.0138 | +4.98 | +0.57 |
| 1 | 10009 | -0.0163 | 0.0080 | +1.99 | +2.23 |
| 1 | 10010 | -0.0233 | 0.0089 | +4.14 | -2.90 |
| 2 | 20001 | -0.0108 | 0.0086 | +1.35 | -3.32 |
| 2 | 20002 | +0.0091 | 0.0100 | -5.04 | -0.01 |
| 2 | 20003 | -0.0170 | 0.0130 | +2.34 | +0.50 |
| 2 | 20004 | -0.0136 | 0.0086 | +1.81 | -0.64 |
| 2 | 20005 | -0.0034 | 0.0097 | -1.16 | -0.27 |
| 2 | 20006 | -0.0147 | 0.0144 | +1.65 | +1.94 |
| 2 | 20007 | -0.0225 | 0.0127 | +4.52 | -1.16 |
| 2 | 20008 | -0.0167 | 0.0152 | +3.32 | +1.57 |
| 2 | 20009 | +0.0076 | 0.0120 | -6.20 | +6.06 |
| 2 | 20010 | +0.0055 | 0.0183 | -3.74 | -1.55 |

Ripple at full scale, with V(NOUT) - V(NIN) in brackets (ripple):

| Set | Seed | 2 mA range, ff_hot | 200 uA range, ff_hot | 200 uA range, ss_cold |
|---|---|---|---|---|
| 1 | 10001 | 0.0039 (-0.93 mV) | 0.0089 (-2.27 mV) | 0.0128 (-1.53 mV) |
| 1 | 10002 | 0.0052 (+0.19 mV) | 0.0138 (-0.89 mV) | 0.0098 (-0.17 mV) |
| 1 | 10003 | 0.0073 (+0.74 mV) | 0.0135 (+0.83 mV) | 0.0136 (+2.52 mV) |
| 1 | 10004 | 0.0052 (+0.26 mV) | 0.0154 (-1.43 mV) | 0.0140 (-0.79 mV) |
| 1 | 10005 | 0.0056 (-0.68 mV) | 0.0144 (-1.41 mV) | 0.0146 (-0.04 mV) |
| 1 | 10006 | 0.0042 (+2.62 mV) | 0.0109 (+2.12 mV) | 0.0071 (+3.44 mV) |
| 1 | 10007 | 0.0060 (+1.53 mV) | 0.0099 (+0.80 mV) | 0.0118 (+2.11 mV) |
| 1 | 10008 | 0.0046 (+1.50 mV) | 0.0119 (+2.34 mV) | 0.0129 (+4.98 mV) |
| 1 | 10009 | 0.0040 (+2.26 mV) | 0.0091 (+1.04 mV) | 0.0066 (+1.99 mV) |
| 1 | 10010 | 0.0057 (+2.33 mV) | 0.0107 (+2.45 mV) | 0.0086 (+4.14 mV) |
| 2 | 20001 | 0.0042 (+0.18 mV) | 0.0116 (-0.15 mV) | 0.0070 (+1.35 mV) |
| 2 | 20002 | 0.0066 (-3.15 mV) | 0.0065 (-5.43 mV) | 0.0093 (-5.04 mV) |
| 2 | 20003 | 0.0062 (+1.36 mV) | 0.0124 (+0.93 mV) | 0.0107 (+2.34 mV) |
| 2 | 20004 | 0.0065 (+2.19 mV) | 0.0088 (+0.81 mV) | 0.0076 (+1.81 mV) |
| 2 | 20005 | 0.0065 (-1.67 mV) | 0.0130 (-2.31 mV) | 0.0077 (-1.16 mV) |
| 2 | 20006 | 0.0056 (+1.96 mV) | 0.0092 (+0.56 mV) | 0.0128 (+1.65 mV) |
| 2 | 20007 | 0.0035 (+3.30 mV) | 0.0127 (+3.06 mV) | 0.0118 (+4.52 mV) |
| 2 | 20008 | 0.0049 (+1.79 mV) | 0.0104 (+1.71 mV) | 0.0135 (+3.32 mV) |
| 2 | 20009 | 0.0064 (-3.47 mV) | 0.0094 (-6.36 mV) | 0.0120 (-6.20 mV) |
| 2 | 20010 | 0.0065 (-2.23 mV) | 0.0133 (-4.32 mV) | 0.0150 (-3.74 mV) |

| Figure over 20 seeds | Mean | Sigma | \|mean\| + 3 sigma | Noise estimate added | Half the limit | |
|---|---|---|---|---|---|---|
| Signed gain error, 2 mA range, ff_hot | -0.0004 % | 0.0065 % | 0.020 % | | 0.1 % | met |
| Signed gain error, 200 uA range, ss_cold | -0.0109 % | 0.0104 % | 0.042 % | | 0.2 % | met |
| Ripple, 2 mA range, ff_hot | 0.0054 % | 0.0011 % | 0.0087 % | 0.018 % | 0.025 % | met |
| Ripple, 200 uA range, ff_hot | 0.0113 % | 0.0023 % | 0.018 % | 0.027 % | 0.025 % | met without the noise estimate, missed with it |
| Ripple, 200 uA range, ss_cold | 0.0110 % | 0.0028 % | 0.019 % | 0.028 % | 0.025 % | met without the noise estimate, missed with it |

Every seed meets every row of the specification: the largest gain error is 0.026 % and the largest ripple
0.020 %, and V(NOUT) - V(NIN) stays within -6.4 to +5.0 mV over all five batches. The noise estimate is 3.3 times
the slow-mode held noise of 0.0027 % (cal_noise, ff_hot, CI at 803f654). The gain rows meet their goal. Before the follower's
offset store (commit cf27ed5, the same seeds) the ripple's means were 0.0085, 0.0172 and 0.0176 % and its sigmas
0.0028, 0.0062 and 0.0064 %, from the common step where the slow-mode capacitors join (datasheet, Calibration
modes). The store took most of that step out, so the ripple meets its goal at the 2 mA range and, without the
noise estimate, at the 200 uA range, where the calibration noise that no transient run carries still takes it
over.

The model's spread over 10,000 draws (`make model` at commit 39c758b, on the circuit before the modes) beside
the seeds of that commit's make mc; at cf27ed5 `make model` stopped at ff_hot, where the legs bench's spread of
twelve equal legs came out as the root of a negative rounding remainder, since mended (Open items):

| Signed gain error at 90 % | make mc, 20 seeds: mean, sigma | Model, 10,000 draws: mean, sigma |
|---|---|---|
| 2 mA range, ff_hot | +0.0049 %, 0.0183 % | +0.0032 %, 0.0340 % |
| 200 uA range, ss_cold | -0.0096 %, 0.0107 % | -0.0096 %, 0.0136 % |

On that circuit, at ff_hot in the 2 mA range, the model's sigma was 1.9 times that of the transistors. Its drain-offset sigma comes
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
| make modes-plots | the power-down, open-load alarm and gain-against-input curves of the modes in doc/ |
| make headroom | the leg, switch and output cascode headroom at DC from 1 to 120 % of full scale, for the design notes |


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
| cf27ed5 | 2 (`taskset -c 0,1`), a copy of shared/ beside the clone, six other cores busy with make mc, make modes-plots and make model | 60.8 min | 120.2 min | 0 |
| 5f60d2a | 8, `git clone . /tmp/clean` without shared/ beside it, empty HOME | 19.7 min | 125.2 min | 0 |
| 26b9069 | 2 (`taskset -c 0,1`), six other cores busy with make mc, empty HOME | 104.2 min | 206.7 min | 0 |
| 803f654 | 8, nothing else running, empty HOME | 33.5 min | 230.4 min | 0 |
| 5a515ec (before the follower's store), run again for comparison | 8, nothing else running, empty HOME | 28.3 min | 194.4 min | 0 |

The run at 5f60d2a, after the clean-up of the last commits (the legs bench's spread in two passes, one
supply-current helper, one opening for the later cocotb tests), gave all 380 figures of the run at cf27ed5 to
six digits and the same verdicts; with no shared/ beside that clone, its lock check was not applicable. The run
at cf27ed5 ended SIGNOFF PASS for leg_array (its lock compared too) and SIGNOFF OPEN for mirror, open
only on the two rows in signoff/pending, with its lock compared and all seven planted faults caught. It holds
the 36 whole-circuit runs of the locked rows and eight of the modes: one run of five rotations at each corner and
range that wakes the IP with EN at 120 % of full scale, opens the load at the start of rotation 4 and judges
rotation 5 (about 170 s of CPU each), and two at 110 % at tt. The trim rows that ran at the bench's default mode
now name it and share their runs with trim_tau, which saved six runs. Runs on the other six cores slow each
ngspice run a little (design note "CI took 152.5 CPU minutes on 8 cores"), so the quiet figure would be lower;
120.2 CPU minutes and 60.8 minutes of wall time are within the 150 and 120 that a 2-core CI machine allows.

The last three runs were made on a slower machine than the ones above: 5a515ec, which runs in CI exactly what
5f60d2a ran in 125.2 CPU minutes, took 194.4 CPU minutes there, so none of the three shows the budget of 150
CPU minutes met. The run at 803f654 adds three whole runs at ss_cold (ripple_follower_offset) and nine short
runs of the follower bench to those of 5a515ec. A whole run itself is unchanged by the offset store: the same
deck (tt, 200 uA range, 90 % of full scale, seed 1) took 6,860 time points and 131 s of CPU against 6,858 and
138 s before, the two run side by side on an otherwise idle machine. The rest of the difference between the two
eight-core runs is the spread of run times when eight ngspice runs share the machine. On the faster machine the
added runs would take about 7 CPU minutes, which would put the run near 132 CPU minutes (estimate, not run).
The run at 26b9069 shared the machine with make mc. With no shared/ beside these clones their lock check was
not applicable; `signoff lock` in the checkout at 803f654 passed.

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
| doc/ | datasheet, design review, design notes, plots and their scripts (the three curves of the modes from make modes-plots), the table of make mc's seeds |
| tests/ | pytest of the measurement code; cases/ holds the decks the tests run, faults/ the planted faults |


## Open items

signoff/pending holds two of the project's own rows that are not met. Every row of the specification and of
the modes is met.

- reg_offset_high: the power-down switches put devices ahead of the array in the block benches, so every
  mismatch sample is a new draw, and these draws give 0.45 to 3.34 mV against 0.90 mV, a sigma of 1.65 mV over
  20 samples at ff_hot against 0.79 mV before. The cause of the larger spread is not found. With the drain
  reference clamp the gain moves by 0.0033 % per mV at ff_hot, so the 3 sigma cost is about 0.017 % against the
  plan's 0.01 % share; make mc's gain_high seeds hold V(NOUT) - V(NIN) within -3.5 to +3.3 mV and give a
  gain-error sigma of 0.0060 %.
- leg_mismatch_low: on the new draws sample 1 reads 0.540 % against 0.5 %.
- The ripple's goal of mean plus three sigma within half the limit is met by every batch of make mc without
  the noise estimate, and missed at the 200 uA range with it (0.027 and 0.028 % against 0.025 %, Accuracy over
  mismatch), from the calibration noise that no transient run carries.
- The alarm's rows hold V(NOUT) - V(NIN) at 5 % of full scale only. At 100 % of full scale, RANGE = 1, tt, NOUT
  swings by +357 and -477 mV for under 1 us around an open and its return (make modes-plots); the whole-circuit
  rows after an open at 120 % show no effect on the calibration (0.0185 % ripple at worst), but no row holds the
  swing. alarm_return_mv reads 99.1 mV against 100 mV at ff_hot.
- At the ss_passive_low crossing the standard leg keeps 0.069 V above its saturation voltage at 120 % of full
  scale against the 0.1 V of the headroom table (make headroom after 5f60d2a); the over-range whole runs at that crossing meet
  every row of the modes (worst gain error 0.012 %, ripple 0.022 %, build/crossings/over_range at cf27ed5).
- `make model` stopped at ff_hot at cf27ed5, on the legs bench's spread of twelve equal legs, now taken in two
  passes. It has not been run again, so the model's spread over mismatch draws is still that of commit
  39c758b.
- The flow's hold slack is 0.095 ns, met with a thin margin.
- No RC extraction, no whole-circuit run with mismatch at the crossings; the short block benches of make
  crossings have not been rerun since the drain regulators changed. For the modes, the over-range whole runs
  and the alarm bench ran at the passive-end crossings at cf27ed5 and met every row (alarm trip margin 142.7 mV
  at ss_passive_low, build/crossings/alarm_passives).
