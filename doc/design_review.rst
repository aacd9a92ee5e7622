Design review
=============

The plan of handoff-mirror was reviewed before any design work by reading and hand calculation. Rows 17
to 29 come from a later review of the built circuit (its netlists, waveforms over six rotations and noise
estimate) and from the crossing runs. Rows 30 to 38 come from a review of the drawn and modelled IP, and rows
39 to 42 from a review of the changed drain regulators by a reviewer who had no part in them, who worked a
RANGE change, NIN's step at a slot change, the slowest corner and 4.5 V cold at full scale through the first
cut with short runs of single blocks. Rows 43 to 47 come from a review of the plan's modes beyond the
specification (power-down, output alarm, over-range) before they were built. Each finding below names a case that fails, its severity, the fix
folded into the design, and the bench or run that covers it. A row whose test is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Break-before-make dead time of 20 ns at ss_cold, 2 mA range: IN has no leg while OUT runs on nine,
       so the transfer is about 1 + 0.9 t_d / T, 0.45 % against 0.2 %.
     - serious
     - Every drain handover makes before it breaks by 1 to 3.5 ns, and the handover error
       1.1 |2f - 1| t_o / T stays within 0.02 %.
     - handover bench (overlap_ns, split, error_pct), then gain_high
   * - 2
     - A plain NMOS copy of 150 kohm at CALH gives the integrator a DC gain near 2, so a settled leg
       keeps a third of its raw error.
     - serious
     - Cascoded CALH sink, k g_mT R_CALH of at least 300 in both ranges.
     - trim bench (residual_pct)
   * - 3
     - At 200 uA full scale, an I_TRIM of 1 uA reaches 1 to 1.5 % of the leg against 4.2 % (6 sigma).
     - serious
     - I_TRIM of 5 uA at RANGE = 0 and 10 uA at RANGE = 1.
     - trim bench (reach_pct); ripple row with mismatch samples at RANGE = 0
   * - 4
     - Hold capacitors start at 0 V and slew at k I_TRIM / C, so rotation 3 still shows raw mismatch.
     - serious
     - PRE precharges each hold capacitor to V_TREF during the first half of its calibration slot in the
       first rotation after reset and after a RANGE change.
     - whole bench at RANGE = 0 from reset (ripple_rot1_pct to ripple_rot3_pct, hold voltages)
   * - 5
     - I(VDD) + I(VDDL) - I(OUT) reads about -5 mA, which meets any maximum.
     - serious
     - The supply current is taken positive as delivered, from each source's current and its own voltage.
     - tests/test_whole_post.py, with a known resistor and sink in both source orientations
   * - 6
     - Whole-circuit runs of 4 CPU minutes make a CI run of over 80 minutes on 2 cores.
     - serious
     - At most 2 CPU minutes a whole run at tt and 3 at ss_cold, compliance as one transient, faults on
       block benches.
     - timed whole runs, recorded in the README
   * - 7
     - A loop time constant of 1.5 us at RANGE = 0 leaves 0.11 % after precharge and 6 us of settling.
     - serious
     - tau of 0.2 to 0.8 us in both ranges at every corner, with a degenerated M_T.
     - trim bench (tau_us)
   * - 8
     - sel_cal is high for two legs in the first half of a slot, so a one-hot check fails a correct design.
     - minor
     - sel_in is one-hot; sel_cal is high for leg s + 1 through slot s and for leg s in its first half.
     - logic bench (tb/sequencer_bench.py)
   * - 9
     - With a dead time, the 200 uA sink flows through the park switch and moves an unbuffered V_TREF.
     - minor
     - Make before break keeps a leg on CAL; V_TREF is buffered.
     - handover bench
   * - 10
     - CALH floats while no hold switch is closed and kicks the next hold capacitor by about 100 mV.
     - serious
     - Park switch from CALH to V_TREF, closed while no S_hold is closed.
     - handover bench
   * - 11
     - Three leg states on two lines cannot be Gray-coded.
     - serious
     - Four-code cycle OUT 00, CAL 01, IN 11, IN 10; B falls mid-slot, where no switch moves.
     - logic bench (tb/sequencer_bench.py)
   * - 12
     - The V-I loop gain steps tenfold with RANGE.
     - serious
     - vi_amp keeps its phase margin in both ranges.
     - vi_loop bench at both ranges and every corner
   * - 13
     - With nominal devices every leg equals the standard, so a broken calibration passes.
     - serious
     - The function, gain and ripple rows run with fixed-seed mismatch samples.
     - whole bench with samples, hold-voltage plot
   * - 14
     - A held charge Q becomes a current error Q / tau, so a fast loop is sensitive to charge injection.
     - minor
     - Degenerated M_T, tau within 0.2 to 0.8 us, half-size dummy in antiphase to S_hold.
     - trim bench (tau_us)
   * - 15
     - At RANGE = 0 the sampled noise of the calibration loop (two legs and the NMOS copy at 20 uA, in a
       bandwidth of 1 / (4 tau)) is about 0.009 % of the leg in each slot, near 0.03 % peak to peak over
       twelve slots, against 0.01 % in the ripple budget. Transient runs are silent, so the ripple row
       cannot show it.
     - serious
     - The .noise estimate confirms the case and finds it larger: 0.016 to 0.019 % rms at RANGE = 0 and
       about 0.007 % at RANGE = 1, mostly from the NMOS diode and copy of std_ref. Row 18 gives the fix.
     - cal_noise bench (cal_noise_pct, estimate from .noise), listed in signoff/pending
   * - 16
     - Loop phase margins taken at full scale only hide the low-current case: at 2 uA the output
       cascode's second pole falls near 2 MHz.
     - serious
     - Each loop bench prints its phase margin at 1 %, 10 % and 100 % of full scale in both ranges, and
       every value is held to the limit. The lowest margins are at 1 % of full scale, as the case
       predicts, and still meet the limits, because the regulators' tail current, and so their crossover,
       switches with RANGE.
     - out_loop, in_loop, cal_loop and vi_loop benches
   * - 17
     - At 5.5 V with OUT near 0 V, cascode_out's MC holds about 4.6 V, and its impact-ionisation current flows
       from VDD into OUT: transfer 1.0030 (RANGE = 1) and 1.0052 (RANGE = 0) at tt, a shift of 0.25 to 0.55 %
       over the output range. Compliance runs only at 4.5 V, so CI missed it.
     - serious
     - MC in its own n-well tied to its source, so the current returns into NOUT. The well junction is drawn
       as a kit diode (0.3 nA at 125 C). Worst transfer error at OUT = 0 V is now 0.0013 %.
     - outpath bench at every corner, 4.5 and 5.5 V, both ranges (outpath_err_high, outpath_err_low,
       outpath_shift); planted fault out_cascode_body; compliance at 5.5 V by make crossings
   * - 18
     - The calibration loop holds 0.0176 % rms of noise per calibration at RANGE = 0, so in silicon the ripple
       would be about 0.065 % of full scale, over 0.05 %. Transient runs carry no device noise.
     - serious
     - std_ref's NMOS pair degenerated with a drop switched by RANGE, and a slow mode after the first two
       rotations: a 55 pF capacitor per leg, brought to the hold voltage by a shared follower before it
       joins, makes tau much longer at the same trim current. Second attempt: the standard leg's trim
       replica takes V_TREF through a filter that follows it only in the fast rotations. Third attempt: R_T
       and its replicas at 22 kohm and M_T at W/L 8/3, with the capacitors scaled to keep both time
       constants. 0.0017 to 0.0027 % at the CI corners and the crossings, met.
     - cal_noise (slow mode, estimate from .noise), trim_tau_slow, whole bench over five rotations at
       RANGE = 0
   * - 19
     - One whole run took 245 s of CPU at tt against 120 s, and CI 203 CPU minutes, near the 120 minutes of a
       2-core machine before the extraction is added.
     - serious
     - trtol kept at 7 with XSPICE in the deck, four-inverter gate drivers, 48 fewer MOSFETs. Figures move by
       at most 0.0014 % of full scale. With the extracted array and the slow mode one run takes 161 s at tt,
       still over 120 s, and three clean CI runs took 130.5 to 163.7 CPU minutes against 150. A 200 ns step
       bound in the whole and compliance decks saved 12 % more, and legs drawn as halves of two fingers
       instead of five cut the extraction from 263 to 169 devices and the run by about 12 %. One run now
       takes 98 to 121 s at tt (median 101 s) and 132 s at ss_cold, and a clean CI run took 113.5 CPU minutes.
     - timed whole runs at tt and ss_cold with the extracted array, and the CPU time of .ci/run, in the README
   * - 20
     - A leg offset by 6 sigma settles 0.027 % off at ff_hot, RANGE = 1, against 0.005 %.
     - serious
     - The CALH sink's cascode gate comes from a weak-inversion diode stack, so the cascode keeps its
       headroom when CALH falls. Third attempt; the row is met (0.0020 %).
     - trim bench (trim_residual) at every corner, both ranges, both loop modes
   * - 21
     - Each slot change puts -0.23 pC (RANGE = 1) and -0.58 pC (RANGE = 0) into the load with a 240 uA spike,
       and the charge differs by 0.15 pC from slot to slot, which shows as ripple.
     - serious
     - 33 kohm in series with each drain-switch gate, so the closing and opening switches share the channel
       charge while it moves. Second attempt; the row is met.
     - handover bench (charge_err_pct, glitch_ua) on the extracted array; whole bench prints the charge and
       glitch of every slot change of rotation 3
   * - 22
     - On a fresh machine make test stopped with "No module named pytest", because only .ci/run installed the
       Python packages.
     - minor
     - requirements.txt, which make test installs first.
     - .ci/run on a clean clone with an empty HOME
   * - 23
     - whole.sp and compliance.sp repeated 25 lines of stimulus, and sequencer.sv inherited its timescale.
     - minor
     - One stimulus include for both decks, and a timescale line in sequencer.sv. The OTA of cascode_reg and
       cascode_out is still drawn twice, because a shared OTA cell would make both non-leaf cells.
     - whole and compliance benches
   * - 24
     - At the crossings the fast tau leaves its 0.2 to 0.8 us range (0.167 us at ff, -40 C; 0.17 and 0.87 us
       with the passives against the transistors), the slow tau reaches 10.4 us, and the slow-mode noise is
       0.0040 to 0.0042 %.
     - minor
     - The hold capacitor is split by RANGE (2.45 pF, and 4.25 pF at RANGE = 1), because the leg's gain is half
       as large at RANGE = 0, and the slow capacitor is set so that the slow tau is 9.6 us at the longest
       crossing. Every crossing now meets trim_tau, trim_tau_slow and cal_noise.
     - make crossings
   * - 25
     - The cal_noise bench integrated v(CALH). When S_hold opens, H and the slow capacitor share their charge,
       so noise above the MXH corner (about 1 MHz) is kept only in the ratio of the capacitances. The bench
       overstated the held noise by 30 to 45 % of its power.
     - serious
     - The bench integrates the capacitance-weighted mean of H and X, which matches the noise at X within
       0.3 %.
     - cal_noise
   * - 26
     - The droop figure of 0.0068 % at ff_hot came from a one-off run that left the leg's gain out, and no
       bench showed droop.
     - serious
     - A droop bench with its own row (droop_error): 0.0023 % on that circuit. slow_hold's node between MXG and
       MXF floated in the hold and leaked through MXG's channel, so MXP now holds it at TRK: 0.0018 %.
     - droop bench at every corner and crossing
   * - 27
     - New devices in leg_trim and std_ref moved ngspice's mismatch draws, and the untrimmed spread of twelve
       legs at RANGE = 0 reads 0.54 % on sample 3, over its 0.5 % row.
     - minor
     - M_T at four times the area removes most of its own offset: 0.506 %. The redrawn array of two-finger
       halves moved the draws again, to 0.24 to 0.43 %, so the row is met with little margin on any one
       sample. The trim reach it protects is 6.8 % at ss_cold against 4.2 %.
     - legs bench (leg_mismatch_low)
   * - 28
     - In ten seeds at ss_cold and RANGE = 0, seed 6 reads a gain error of 0.383 % against 0.4 %, with a low
       ripple. The transfer of the ten seeds follows the net charge of each slot change (correlation 0.99,
       0.44 % per pC), three times what the charge itself carries, and seed 6 has -0.86 pC.
     - serious (taken for minor at first)
     - The charge was not the cause. The regulators' offsets moved V(NOUT) against V(NIN), and the charge
       only followed that voltage (row 30).
     - make mc (gain_low batch)
   * - 29
     - RANGE changes while the circuit runs: the edge that sees the change already starts the first precharge
       slot, but the counters reloaded 12 and 24, so PRE lasted 13 slots and FAST half a slot past the second
       rotation.
     - minor
     - The counters reload 11 and 23 after a RANGE change, as after reset. The whole circuit through a RANGE
       change each way then gives, from the third rotation after it, the transfer of the same seed from reset
       within 0.00014.
     - logic bench (RANGE at every phase of a slot); whole bench with range_flip = 3, once outside CI
   * - 30
     - ss_cold, RANGE = 0, 90 % of full scale, seed 6 of make mc: 0.381 % against 0.4 %, with V(NOUT) 110 mV
       above V(NIN). The regulators' input pairs ran on a 1 uA tail at RANGE = 0 while each folding source
       carried about 10 uA, so one regulator's offset had a sigma of 16.5 mV.
     - serious
     - The folding current follows the tail in both ranges, the folding devices are sized for matching, and
       cascode_out and the CAL regulator take NIN through their own filters, so one offset remains. Its sigma
       is now 1.3 to 1.6 mV at RANGE = 0 (20 samples at ss_cold and ff_hot).
     - regulator bench (reg_offset_low); whole bench prints V(NOUT) - V(NIN); make mc (gain_low batch)
   * - 31
     - model_match compared at tt, nominal devices, RANGE = 1, where a model with every mechanism off also
       passes, and the model's worst mismatch draws sat 15 to 30 times below the transistor seeds.
     - serious
     - The model carries the drain offset and its sigma, the legs' gain per volt of it, the charge it moves at
       a slot change, and each leg's own switching and hold charge, all fitted from block runs with mismatch
       samples. model_match compares at RANGE = 0 with the OUT reference lifted by about 28 mV, where a model
       without the drain terms misses by about 0.09 %.
     - model bench (model_match); planted fault out_fold_length
   * - 32
     - At RANGE = 0 the precharge lifts CH2's bottom plate to about V_TREF, and MCH (W/L 2/0.5) then leaks
       0.6 nA out of the hold node at ff_hot, an estimated droop error of 0.022 % against 0.005 %. The droop
       bench held that plate at 0 V.
     - serious
     - MCH at W/L 1/4 (8.3 pA). The droop bench holds the plate at the hold voltage and counts its leakage.
     - droop bench (droop_error) at ff_hot, RANGE = 0
   * - 33
     - The whole bench started with every sequencer line at 0, so the V-I loop was open in the operating point
       and five of 36 CI runs fell back to a transient operating point.
     - moderate
     - The lines that are high in reset leave the cosim inverted and pass a bridge with swapped levels, so the
       operating point starts at the reset word.
     - every whole and compliance run in CI, with no transient fallback
   * - 34
     - sel_in was a one-hot shift ring, so a lost or doubled bit stayed until reset, and with no input leg the
       output runs to 28 times full scale.
     - moderate
     - sel_in is decoded from a slot count at every slot change; counts out of range restart at slot 0.
     - logic bench (slot_upset case: sel_in cleared, doubled, and the count pushed out of range)
   * - 35
     - At tt, RANGE = 0, seed 1 the hold voltages step by -0.23 to -0.37 mV where the slow capacitors join,
       45 % of the step differing between legs.
     - moderate
     - Joining each leg at its own first slow calibration was built and measured, and it raised the ripple of
       rotation 3 at RANGE = 0 at every corner (for example 0.0137 to 0.0316 % at tt, seed 2), because the step
       is mostly common (the hold-voltage follower's offset) and each slow calibration removes only part of it.
       The join stays where FAST falls. A follower with a smaller offset is not done.
     - whole bench prints each leg's join step and what its first slow calibration keeps; make mc (ripple
       batches)
   * - 36
     - The flow's configuration claimed -40 to 125 C but timed ss_100C_1v60 and ff_n40C_1v95 only.
     - minor
     - ss_n40C_1v60 is timed as a third corner, and the configuration names the kit's corners as they are.
     - flow bench (flow_setup, flow_hold)
   * - 37
     - The README and the datasheet named the switch drivers as the cause of gain_low's spread, the README
       repeated most of the datasheet, and the array and MIM areas differed between them.
     - minor
     - The cause is the regulators (row 30). The README keeps the IP, its diagram, the results and the set-up,
       and the areas come from one calculation.
     - reading
   * - 38
     - Ripple at full scale over make mc's seeds at RANGE = 0 had a mean plus three sigma near 0.031 % before
       the noise estimate, against half the limit.
     - moderate
     - The per-leg difference that survives the calibration at rotation 3 is the join step of row 35, which
       each slow calibration removes one leg per slot. Not reduced; make mc's figures are in the README.
     - make mc (ripple batches at ff_hot and ss_cold)
   * - 39
     - With a new mismatch draw, the ripple of rotation 3 at ss_cold, RANGE = 0 reads 0.0479 % against 0.05 %;
       3 of 8 draws gave 0.040 % or more. The regulators are not the cause: NOUT - NIN and NCAL - NIN stay
       constant within 0.01 mV in every slot.
     - moderate
     - The same common join step as row 35. make mc runs the low range's ripple at ss_cold as well.
     - make mc (ripple_low_cold batch); ripple row in CI
   * - 40
     - At ff_hot, RANGE = 1, the gain error moves by -0.0111 % per mV of V(NOUT) - V(NIN), because each leg sits
       0.02 V above its saturation voltage, so the remaining offset's 3 sigma of about 2.4 mV costs 0.026 %
       against the 0.01 % share.
     - moderate
     - Pair area cannot close it (W/L 40/4 and 80/8 gave 0.59 and 0.56 mV, the larger with cal_pm 36 deg). The
       row reg_offset_high stands unmet in signoff/pending until the legs get more headroom.
     - regulator bench (reg_offset_high), pending
   * - 41
     - reg_offset_low judges five samples against the 3-sigma value, so a design with twice the budget's sigma
       passes with probability 0.93.
     - minor
     - Kept as the budget defines it; the 20-sample runs give a 3 sigma of 4.0 to 4.9 mV against 14.8 mV, and
       the old design would pass all five samples with probability 0.03.
     - regulator bench; make mc
   * - 42
     - At ff_hot and 1 % of full scale, cascode_out's MPC2 sits below its saturation voltage (0.059 V against
       0.173 V at RANGE = 0).
     - minor
     - Switching MPB2's current with RANGE fixed it but raised the offset sigma to 3.2 mV, so it was not kept.
       No figure moves at 1 %.
     - outpath and out_loop at their corners
   * - 43
     - Power-down with EN low, VIN = 1.0 V, RANGE = 1, tt: the sequencer in reset keeps leg 0 on S_in, the
       unbiased regulator's second cascode is fully on and vi_amp's output device keeps gain on leakage, so the
       input leg carries about 200 uA against the 1 uA budget.
     - serious
     - While EN is low, G is pulled to VDD and vi_amp's second stage is held off, the three cascode gates are
       pulled to VDD, bias_gen's reference and start-up are off, and every M_T source is opened. Before the fix
       the IP drew 3.56 mA at tt with EN low.
     - power-down bench (powerdown_iq_typ, powerdown_iq_hot, powerdown_leak at every corner, both ranges);
       planted fault reg_pullup_on_bias
   * - 44
     - An open load at 5 % of full scale, RANGE = 0, 100 pF: OUT charges at about 0.08 V/us, and a detector on
       the regulator's gate would wait for its 2 V slew on a 1 uA tail, beyond 10 us from the open.
     - serious
     - The alarm counts from OUT passing VDD - 1.0 V, and its detector watches the output cascode's
       source-drain voltage with a comparator and the shunt's current against its own 1 uA unit, so the
       regulator's slew is out of its path. ALM rises before OUT reaches VDD - 1.0 V at every corner.
     - alarm bench (alarm_delay, 5 % of full scale, every corner, both ranges); whole bench (open_alarm_delay
       at 120 %, through the sequencer's filter to the pin)
   * - 45
     - A threshold on the output cascode's gate between its in-compliance values (2.06 V at 4.5 V, ss, -40 C,
       120 % with the set resistor low, up to about 4.0 V at 5.5 V, ff, 125 C, 1 %) trips on a working output,
       and the gate's slew after a wake-up pulses it.
     - serious
     - No gate threshold: the comparator trips once OUT comes within 0.27 to 0.37 V of NOUT, above the
       compliance limit at every corner; the sequencer filters ALM over two edges and masks it until the third
       rotation after reset, wake-up or a RANGE change.
     - alarm bench (alarm_never, alarm_trip_margin, alarm_shunt at 1 %, 100 % and 120 %, both ranges, every
       corner); cocotb bench (alarm_filter, alarm_during_range_change, enable_mid_slot); planted faults
       alarm_comparator_swapped and logic_alarm_one_edge
   * - 46
     - Over-range at RANGE = 1, ff, 125 C, 120 % with the set resistor low: each leg keeps about 0.40 V against
       a saturation voltage near 0.63 V, so the gain's sensitivity to V(NOUT) - V(NIN) grows and one mismatch
       draw gave 0.176 % at 120 % against 0.048 % at 90 %.
     - serious
     - V_DREF is clamped to follow the common gate at high leg current, so each leg keeps its saturation
       margin; the output cascode is three times wider for the compliance to VDD - 1.6 V at 120 %.
     - whole bench at 120 % (gain_over_high, gain_over_low at every corner, both ranges) and 110 % at tt;
       outpath at 120 % to VDD - 1.6 V (outpath_over_shift, outpath_over_err_high, outpath_over_err_low);
       headroom table of the design notes
   * - 47
     - After an open load at full scale, RANGE = 0, 5.5 V, ss, -40 C, NOUT sits near 1.5 V and climbs back over
       10 us, and each leg leaving OUT for CAL pulls NCAL about 1.75 V low, leaving about 0.1 % on that leg after
       two rotations.
     - serious
     - A shunt, a copy of the output cascode on its gate, takes the legs' current from NOUT once the comparator
       trips, so NOUT stays within 100 mV of NIN through an open load at 5 % of full scale and the
       calibration never sees a wrong drain voltage.
     - alarm bench (alarm_nout_mv, alarm_return_mv); whole bench with the load opened at 120 % (open_gain_high,
       open_gain_low, open_ripple at every corner, both ranges)
   * - 48
     - A 1 mV follower offset joins every leg as one step; rotation 3 ramps 0.013 % per mV (ss_cold,
       RANGE = 0).
     - serious
     - Offset store, sampled while PRE is high and the capacitors are released.
     - ripple_follower_offset, follower_offset
