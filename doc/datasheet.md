# handoff-mirror datasheet

handoff-mirror is a current-output IP for SKY130. It turns an input voltage of 0 to 1.0 V into a current of
0 to 2 mA (RANGE = 1) or 0 to 200 uA (RANGE = 0) at its OUT pin, with a gain error after calibration of at
most 0.2 % (2 mA range) and 0.4 % (200 uA range) of full scale and a period-averaged ripple of at most 0.05 %.
An op-amp forces VIN across a set resistor. The set-resistor current runs in one leg of a 5 V 1:10 PMOS mirror
of twelve identical legs, and ten other legs sum into the output. Each 4 us slot of the 250 kHz clock, one leg
is calibrated against a standard leg and becomes the input leg in the next slot, so the mirror ratio is set
by legs that have just been trimmed to the same standard. A regulated output cascode holds the output legs at
the drain voltage at which they were calibrated.

The mirror, its switches, the standard leg and the degeneration resistors form the drawn core, leg_array.
Every other block is placed from its schematic.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 4.5 to 5.5 V | analog supply |
| VDDL | supply | 1.62 to 1.98 V | logic supply of the sequencer and the level shifters |
| VSS | ground | 0 V | ground |
| RSS | ground | 0 V | return of the set resistor, tied to VSS at the pin |
| VIN | input | 0 to 1.2 V | full scale at 1.0 V; 1.0 to 1.2 V is the over-range to 120 % of full scale |
| OUT | output | 0 V to VDD - 1.5 V (VDD - 1.6 V at 120 %) | current source into the load |
| RANGE | input | VDDL logic | 1 selects 2 mA full scale, 0 selects 200 uA |
| CLK | input | VDDL logic | 250 kHz, 50 % duty, both edges used |
| RST_N | input | VDDL logic, active low | holds slot 0 while low |
| EN | input | VDDL logic | low powers the IP down: no output current, OUT high-impedance, the sequencer held in reset |
| ALARM | output | VDDL logic, kit buffer | high while the output cannot hold its current (an open load, OUT above its compliance) |

RSS is a separate pin so that you can measure the set-resistor current on its own.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 4.5 | 5.0 | 5.5 | V |
| VDDL | 1.62 | 1.8 | 1.98 | V |
| Junction temperature | -40 | 27 | 125 | C |
| CLK frequency | | 250 | | kHz |
| CLK edges (10 to 90 %) | | 2 | | ns |
| VIN source resistance | | 1 | | kohm |
| OUT voltage | 0 | | VDD - 1.5 (VDD - 1.6 at 120 % of full scale) | V |
| Load capacitance at OUT | | | 100 | pF |

Every figure in this datasheet was simulated with CLK and RST_N through a kit buffer with 2 ns edges, VIN
through 1 kohm and OUT into 500 ohm and 100 pF, unless a figure says otherwise.

## Operation

Hold EN high to run the IP, or low to power it down (Modes). Hold RST_N low while the supplies come up. Reset holds slot 0, with leg 0 as the input leg and leg 1 under
calibration, so the V-I loop always has an input leg. After RST_N rises, the first rotation (12 slots, 48 us)
precharges each hold capacitor to the trim reference in the first half of its calibration slot, and the
calibration loop runs fast (tau 0.2 to 0.8 us) through that rotation and the next. It then runs slow (tau at
most 9.9 us), which keeps the calibration noise low. The output reaches its accuracy in rotation 3, which starts 96 us
after the first slot.

RANGE is meant to be static. If it changes, the sequencer runs the same precharge and fast rotations again, and
the output is accurate three rotations (144 us) after the change.

The set-resistor current is not trimmed. Every error in the tables below is taken against ten times the current
in the set resistor, as the specification defines it. The absolute error of that current is given under
"Set-resistor current".

### Calibration modes

Each leg is calibrated against the standard leg once per rotation (48 us). The loop runs fast (tau 0.31 to
0.56 us at the CI corners) for the first two rotations after reset or a RANGE change, so that every leg
settles from its precharge, and slow (tau 2.9 to 7.8 us) afterwards. Each leg's hold node carries 2.45 pF at
RANGE = 0 and 4.25 pF at RANGE = 1, where a second capacitor joins through a switch in its bottom plate, because
the leg's gain from trim current to leg current is about half as large at RANGE = 0. In the slow mode a 35 pF
capacitor in slow_hold joins the hold node, so the held noise of each calibration falls by about the square
root of the capacitance ratio (15 at RANGE = 0, 9 at RANGE = 1) at the same trim current. Before it joins, that
capacitor has followed the hold voltage through one buffer in std_ref shared by all legs, while its leg is under
calibration with FAST high and PRE low. The sequencer's FAST line selects the mode. It falls at a falling clock
edge, where no hold switch moves, and every capacitor joins at that edge.

A difference between the capacitors and their hold nodes that is common to every leg does not cancel where they
join: each slow calibration removes only a part of it, one leg per slot, so rotation 3 carries a slot-to-slot
ramp that rotation 4 halves, about 0.013 % of full scale per mV of common step at ss_cold, RANGE = 0 (whole
bench, nominal devices, follower offset moved by +3.2 mV, commit 5a515ec). The buffer's own offset, about
1 mV rms over mismatch, would be such a step. An offset store (follower_store) therefore takes that offset on
5 pF while PRE is high and cancels it until FAST falls, and the capacitors follow only once the store has its
sample, so that none of them loads the buffer then. The store leaves at most 0.07 mV at the CI corners
(follower_offset, CI run at 803f654) and 0.11 mV at the crossings (follower bench at commit c1cc14d). The mean
join step of the twelve legs was -0.33 to +0.46 mV over the whole runs at tt, ss_cold and ff_hot (commit
c1cc14d), against -1.53 to +2.16 mV over eight mismatch samples at ss_cold, RANGE = 0 on the circuit before
the store (commit 5a515ec).

The standard leg's trim replica takes V_TREF through a filter of 20 to 160 Mohm (over corners) and 40 pF, which
follows V_TREF during the fast rotations and keeps the bias noise out of the slow loop afterwards.

### Drain regulation

The IN regulator holds NIN at V_DREF. The OUT and CAL regulators take NIN as their reference, each through a
filter of its own (ref_filter, 460 kohm and 5 pF, tau about 2.3 us), which averages NIN's step at each slot
change, so a single regulator offset stands between the output legs and the input leg. The gain error moves
by about -0.0034 % of full scale per mV of V(NOUT) - V(NIN) at RANGE = 0 (tt and ss_cold), -0.0025 % at
RANGE = 1, tt, and -0.0111 % at RANGE = 1, ff_hot, where the legs sat close to triode (whole bench, nominal
devices, 90 % of full scale, OUT reference moved by a bench current through its filter; runs at commit
be1eb09). The drain reference clamp has since brought the last to 0.0033 % per mV (Over-range). The regulator bench holds one slot state at DC and gives these offsets of V(NOUT) - V(NIN) over 20
mismatch samples (`signoff sim signoff/mirror.toml reg_offset --corner ss_cold,ff_hot --samples 20` at commit
d701f9a):

| Corner, RANGE | Mean | Sigma | Worst | Sigma of V(NCAL) - V(NIN) |
|---|---|---|---|---|
| ss_cold, 0 | -0.26 mV | 1.63 mV | 3.03 mV | 2.95 mV |
| ff_hot, 0 | -1.04 mV | 1.33 mV | 3.33 mV | 2.66 mV |
| ss_cold, 1 | 0.01 mV | 0.77 mV | 1.39 mV | 2.05 mV |
| ff_hot, 1 | -0.16 mV | 0.79 mV | 1.58 mV | 2.09 mV |

Before the change, one regulator alone had an offset sigma of 16.5 mV at RANGE = 0 and 2.46 mV at RANGE = 1.
V(NCAL) - V(NIN) cancels to first order in the transfer, because every leg is calibrated at V(NCAL). The
power-down switches later put devices ahead of the array in the block benches, so every sample is a new draw,
and 20 samples at ff_hot, RANGE = 1 then gave a sigma of 1.65 mV (the cause of the larger spread is not
found). Since the drain reference clamp keeps the legs out of triode, the gain moves by 0.0033 % of full
scale per mV there, so three sigma costs about 0.017 % against the plan's 0.01 % share, and the row
reg_offset_high stands unmet in signoff/pending.

### RANGE change

RANGE is static in use, but the circuit must recover when it changes. On the circuit before the drain
regulators were changed, the whole circuit ran eight rotations at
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
0.99987 at RANGE = 1, CI run at a9b42d7) within 0.00014, and a ripple within the specification's 0.05 %. You should
therefore allow three rotations (144 us) after a RANGE change before the output is used. The run of seed 2
that starts at RANGE = 0 found its operating point through ngspice's transient fallback.

## Modes

### Power-down and wake-up (EN)

Pull EN low to power the IP down. While EN is low, bias_gen's reference and start-up are off, every regulator's
tail is off, the common gate G is pulled to VDD and vi_amp's second stage is held off, the three cascode gates
are pulled to VDD, the source of every trim transconductor is opened and the sequencer is held in reset. The
output then sources no current whatever VIN is, and OUT is high-impedance. The hold capacitors are left to
discharge; the precharge rotation after wake-up restores them.

When EN rises with VDD up, the bias settles within about 2 us and the sequencer starts as after RST_N: two
rising edges of CLK release its reset, then the precharge and fast rotations run, and rotation 3 starts 105 us
after EN in the benches (108 us at most, when EN rises just after a rising edge; model, wake_start_s). You may
hold RST_N high throughout; RST_N and EN together make the sequencer's reset.

| Figure | Worst | Limit | Run |
|---|---|---|---|
| Supply current of VDD and VDDL, EN low, VIN = 1.2 V, CLK running, tt | 0.0041 uA | 1 uA | CI at cf27ed5 |
| The same at ff_hot | 0.454 uA | 20 uA | CI at cf27ed5 |
| OUT leakage at 0 V and VDD - 1.5 V, EN low, every corner | 18.4 nA (ff_hot, RANGE = 0) | 100 nA | CI at cf27ed5 |
| Bias settling after EN rises | 2.00 us (ss_cold) | 20 us | CI at cf27ed5 |
| EN rising to the start of rotation 3, every corner, both ranges | 105 us | 120 us | CI at cf27ed5 |
| Gain error over that rotation at 120 % of full scale | see Over-range | 0.2 and 0.4 % | CI at cf27ed5 |

The supply current is taken from a transient, with OUT forced first at 0 V and then at VDD - 1.5 V, and the
worse window counts. The second window starts 9 us after OUT steps up, while the current into OUT is still
settling, so its leakage figure is high rather than a DC leakage: a copy of the tt deck run by hand to 100 us
read 14 nA into OUT 30 to 40 us after the step, 5.6 nA at 50 to 60 us and 2.5 nA at 90 to 100 us.

![Supply current in power-down](powerdown_iq.png)

### Output alarm (ALARM)

ALARM rises while the output cannot hold its current and falls once it can. A comparator in out_alarm watches
the output cascode's source-drain voltage: it trips once OUT comes within 0.27 to 0.37 V of NOUT, which lies
above the compliance limit at every corner, and closes a shunt from NOUT to VSS. The shunt is a copy of the
output cascode on the same gate, so it takes the legs' current without moving that gate, and NOUT stays near
V_DREF through an open load; no leg that leaves OUT brings a wrong drain voltage into CAL or IN. A detector
compares half the shunt's current with a 1 uA unit current of its own. Its VDDL output passes the sequencer,
which drives ALARM high after two clock edges in a row that see it, and masks it from reset, wake-up or a
RANGE change until the first rising edge of rotation 3. ALARM falls at the first clock edge that sees the
detector low, which falls about 2 us after the load returns.

| Figure | Worst | Limit | Run |
|---|---|---|---|
| Detector output high after OUT passes VDD - 1.0 V, load opened at 5 % of full scale, 100 pF | 0 us | 6 us | CI at cf27ed5 |
| ALARM at the pin after OUT passes VDD - 1.0 V, load opened at 120 % of full scale | 3.90 us (ss_cold, RANGE = 1) | 10 us | CI at cf27ed5 |
| Detector output with OUT at its compliance limit, 1, 100 and 120 % of full scale | below 0.1 uV | 0.16 V | CI at cf27ed5 |
| OUT at its compliance limit below the comparator's threshold | 173.5 mV (ss_cold, 100 %, RANGE = 1) | at least 50 mV | CI at cf27ed5 |
| Current the alarm takes from NOUT in compliance | 4.82 ppm (ff_hot, 1 %, RANGE = 0) | 10 ppm of full scale | CI at cf27ed5 |
| Largest V(NOUT) - V(NIN) while the load is open, 5 % of full scale | 86.4 mV (ff_hot, RANGE = 0) | 100 mV | CI at cf27ed5 |
| Largest V(NOUT) - V(NIN) within 8 us of the load's return, 5 % of full scale | 99.1 mV (ff_hot, RANGE = 1) | 100 mV | CI at cf27ed5 |
| Gain error over rotation 5 after a 7.5 us open at the start of rotation 4, 120 % | 0.0048 % (2 mA, ss_cold) and 0.0057 % (200 uA, tt) | 0.2 and 0.4 % | CI at cf27ed5 |
| Ripple over that rotation | 0.0185 % (tt, RANGE = 0) | 0.05 % | CI at cf27ed5 |

The detector rises before OUT reaches VDD - 1.0 V at 5 % of full scale, so its delay reads 0. Between the
compliance limit and the comparator's threshold the shunt takes part of the current, and ALARM is high there.
The rows hold V(NOUT) - V(NIN) at 5 % of full scale. At 100 % of full scale, RANGE = 1, tt, NOUT swings by
+357 and -477 mV around an open and its return (alarm bench, make modes-plots); no row holds that case, and the
whole-circuit rows after an open at 120 % cover its effect on the calibration.

![Alarm and output for an open load](alarm_open.png)

### Over-range (VIN 1.0 to 1.2 V)

VIN may run to 1.2 V, so the output carries up to 120 % of full scale, as for a 0 to 24 mA loop after a 10x
stage. At high leg current dref_clamp pulls V_DREF down to follow the common gate, so each leg and its switch
keep at least 0.13 V above the leg's saturation voltage up to 120 % at every corner, with the set resistor's
corner value; the output cascode is wide enough to keep 0.147 V above its own at 120 % with OUT at VDD - 1.6 V
(design notes, headroom table). The model carries the leg margin at full scale and at 120 % (model bench:
194 and 161 mV at tt, RANGE = 1).

| Figure | Worst | Limit | Run |
|---|---|---|---|
| Gain error at 120 % of full scale over rotation 3 after EN rises, every corner, 2 mA range | 0.0047 % (ff_hot) | 0.2 % | CI at cf27ed5 |
| The same, 200 uA range | 0.0077 % (tt) | 0.4 % | CI at cf27ed5 |
| Gain error at 110 % of full scale, tt, 2 mA and 200 uA ranges | 0.0035 and 0.0085 % | 0.2 and 0.4 % | CI at cf27ed5 |
| Output-path shift with OUT from 0 V to VDD - 1.6 V at 120 %, every corner | 0.00072 % (ff_hot, RANGE = 0) | 0.05 % | CI at cf27ed5 |
| Output-path error at 120 % with OUT at VDD - 1.6 V | 0.00044 and 0.0012 % (ff_hot) | 0.2 and 0.4 % | CI at cf27ed5 |

These rows use nominal devices. With mismatch samples 1 to 3 at ff_hot, 120 %, RANGE = 1 the gain error read
0.012, 0.0006 and 0.0005 % (whole bench on the circuit with the clamp, before the power-down switches; the
same draws read 0.154, 0.028 and 0.045 % without the clamp). The gain's sensitivity to V(NOUT) - V(NIN) at
ff_hot, RANGE = 1 is 0.0033 % per mV at 90 % and 0.0036 % per mV at 120 % (whole bench, vos_inject_na at plus
and minus 20 nA).

![Gain error against input](gain_input.png)

## Performance

<!-- rows: begin -->
Generated by doc/datasheet_rows.py from the signoff run inside .ci/run on a clean clone at commit 803f654.

| Row | What | Limit | Worst | Typical (tt) | Best | Worst at | From |
|---|---|---|---|---|---|---|---|
| function_typ | Calibrated transfer Iout / (10 I(Rset)) at full scale, both ranges, typical | 0.99 to 1.01 | 0.99989 | 0.99999 | 1 | tt fs_frac=1.0 hirange=0 sample 1 | extracted array |
| function_corners | Calibrated transfer Iout / (10 I(Rset)) at full scale, both ranges, every corner | 0.99 to 1.01 | 0.99989 | 0.99999 | 1 | tt fs_frac=1.0 hirange=0 sample 1 | extracted array |
| gain_high | Gain error at 90% of full scale, high range (2 mA) | at most 0.2 % | 0.0061462 | 0.0039603 | 0.00021786 | ss_cold fs_frac=0.9 hirange=1 sample 2 | extracted array |
| gain_low | Gain error at 90% of full scale, low range (200 uA) | at most 0.4 % | 0.012384 | 0.0064219 | 0.0012614 | tt fs_frac=0.9 hirange=0 sample 1 | extracted array |
| ripple | Peak-to-peak of the period-averaged output over the third rotation at full scale, as % of full scale | at most 0.05 % | 0.017225 | 0.0075304 | 0.0049302 | ff_hot fs_frac=1.0 hirange=0 sample 1 | extracted array |
| compliance | Gain-error shift with the output swept from 0 V to VDD-1.5 V, as % of full scale | at most 0.05 % | 0.0058614 |  | 0.00038369 | ss_cold hirange=0 | extracted array |
| out_pm | Output-loop phase margin with a 100 pF load | at least 55 deg | 59.083 | 81.938 | 85.435 | ff_hot hirange=0 | extracted array |
| iq | Supply current excluding the delivered output, high range at full scale | at most 1.5 mA | 1.0345 | 1.0297 | 1.0162 | tt fs_frac=1.0 hirange=1 sample 3 | extracted array |
| model_match | Python model against the transistors on gain error, as % of full scale | at most 0.03 % | 0.0058185 | 0.0058185 | 0.0058185 | tt | model against the whole circuit, extracted array |
| gain_high_stretch (stretch) | Gain error at 90% of full scale, high range, stretch goal | at most 0.1 % | 0.0061462 | 0.0039603 | 0.00021786 | ss_cold fs_frac=0.9 hirange=1 sample 2 | extracted array |
| vi_pm | Phase margin of the V-I converter loop (op-amp, common gate, input leg, set resistor) | at least 45 deg | 74.866 | 88.843 | 93.343 | ff_hot hirange=1 | extracted array |
| in_pm | Phase margin of the regulated cascode that holds the input leg's drain | at least 45 deg | 63.193 | 80.938 | 85.057 | ff_hot hirange=1 | extracted array |
| cal_pm | Phase margin of the regulated cascode that holds the drain of the leg under calibration | at least 45 deg | 55.779 | 82.11 | 85.859 | ff_hot hirange=0 | extracted array |
| startup_time | Bias settling time after the supply ramp ends | at most 20 us | 1.8071 | 0.81463 | 0 | ss_cold ramp_us=1 | schematic |
| startup_current | Bias reference current after start-up | at least 1 uA | 3.3327 | 4.9742 | 7.9213 | ss_cold ramp_us=1 | schematic |
| logic_bench | Failures of the self-checking sequencer bench against its model | at most 0 | 0 | 0 | 0 | tt | RTL in Icarus |
| logic_reset | Unknown sequencer outputs after reset | at most 0 | 0 | 0 | 0 | tt | RTL in Icarus |
| flow_setup | Worst setup slack of the routed sequencer at the slow and fast corners with a 5% derate | at least 0 ns | 395.96 | 395.96 | 395.96 | tt | routed sequencer layout |
| flow_hold | Worst hold slack of the routed sequencer at the slow and fast corners with a 5% derate | at least 0 ns | 0.095 | 0.095 | 0.095 | tt | routed sequencer layout |
| flow_route | Routing violations of the sequencer layout | at most 0 | 0 | 0 | 0 | tt | routed sequencer layout |
| outpath_err_high | Output-path transfer error at 90 % of full scale with OUT at 0 V, nominal devices, 2 mA range | at most 0.2 % | 0.00055445 | 0.00015267 | 4.7394e-05 | ff_hot hirange=1 vdd=5.5 | extracted array |
| outpath_err_low | Output-path transfer error at 90 % of full scale with OUT at 0 V, nominal devices, 200 uA range | at most 0.4 % | 0.0020509 | 0.000333 | 3.2539e-05 | ff_hot hirange=0 vdd=5.5 | extracted array |
| outpath_shift | Output-path transfer shift with OUT swept from 0 V to VDD - 1.5 V, nominal devices, as % of full scale | at most 0.05 % | 0.00082463 | 1.2959e-05 | 4.2646e-06 | ff_hot hirange=0 vdd=5.5 | extracted array |
| reg_offset_low | abs(V(NOUT) - V(NIN)) of each mismatch sample, 200 uA range, 90 % of full scale: the whole bench moves the gain error by 0.0034 % of full scale per mV (tt and ss_cold), so 14.8 mV keeps the drain-voltage share within its 0.05 % at 3 sigma | at most 14.8 mV | 5.9468 | 2.2591 | 0.30431 | ff_hot hirange=0 sample 4 | extracted array |
| reg_offset_high | abs(V(NOUT) - V(NIN)) of each mismatch sample, 2 mA range, 90 % of full scale: the whole bench moves the gain error by 0.011 % of full scale per mV at ff_hot (0.0025 % at tt), so 0.90 mV keeps the drain-voltage share within its 0.01 % at 3 sigma | at most 0.9 mV | 3.3395 | 1.7231 | 0.45198 | ff_hot hirange=1 sample 4 | extracted array |
| handover_overlap | Least make-before-break overlap of the drain switches at a slot change | at least 1 ns | 1.3546 | 1.6386 | 1.786 | ff_hot hirange=0 | extracted array |
| handover_overlap_max | Largest make-before-break overlap of the drain switches at a slot change | at most 3.5 ns | 2.4993 | 2.2131 | 1.8668 | ss_cold hirange=1 | extracted array |
| handover_error | Handover error 1.1 abs(2f - 1) t_o / T from the overlap and its split | at most 0.02 % | 0.012173 | 0.010111 | 0.0057386 | ss_cold hirange=0 | extracted array |
| hold_lead | Time by which S_hold opens before a drain switch of its leg moves | at least 2 ns | 3.5327 | 3.9715 | 4.653 | ff_hot hirange=1 | extracted array |
| hold_lag | Time from the outgoing S_cal opening to the incoming S_hold closing | at least 2 ns | 3.2395 | 4.265 | 5.6591 | ff_hot hirange=1 | extracted array |
| handover_charge | Switching-charge error on IN and OUT at a slot change, as % of full scale, against its 0.05 % share of the error budget | at most 0.05 % | 0.013116 | 0.0070442 | 0.00056128 | tt hirange=0 | extracted array |
| trim_reach_high | Trim reach k I_TRIM against 6 sigma of the leg-to-standard spread, 2 mA range | at least 2.1 % | 2.376 | 3.0314 | 4.0609 | ss_cold hirange=1 slow=0 | extracted array |
| trim_reach_low | Trim reach k I_TRIM against 6 sigma of the leg-to-standard spread, 200 uA range | at least 4.2 % | 6.7853 | 8.4899 | 11.127 | ss_cold hirange=0 slow=0 | extracted array |
| trim_residual | Settled error of a leg offset by 6 sigma, as % of the leg current | at most 0.005 % | 0.00082631 | 0.00011784 | 2.9262e-05 | ff_hot hirange=1 slow=0 | extracted array |
| trim_tau | Calibration loop time constant in the fast mode of the precharge rotation | 0.2 to 0.8 us | 0.31304 | 0.40629 | 0.49139 | ff_hot hirange=1 slow=0 | extracted array |
| trim_tau_slow | Calibration loop time constant in the slow mode; 9.9 us corrects a third of a leg's error in one 4 us calibration | at most 9.9 us | 7.9031 | 4.7772 | 2.8396 | ss_cold hirange=0 slow=1 | extracted array |
| leg_mismatch_high | Untrimmed leg-to-standard mismatch, 1 sigma over twelve legs, 2 mA range | at most 0.25 % | 0.18683 | 0.13493 | 0.11866 | tt hirange=1 sample 3 | extracted array |
| leg_mismatch_low | Untrimmed leg-to-standard mismatch, 1 sigma over twelve legs, 200 uA range | at most 0.5 % | 0.53991 | 0.39225 | 0.37199 | tt hirange=0 sample 1 | extracted array |
| cal_noise | Calibration-loop noise held per calibration in the slow mode, rms, % of the leg; 0.003 % keeps the peak to peak over twelve slots (3.3 sigma) within its 0.01 % share of the ripple budget | at most 0.003 % | 0.0027269 | 0.0021599 | 0.0016201 | ff_hot hirange=0 slow=1 | extracted array |
| droop_error | Error left in steady state by hold droop in the slow mode, as % of the leg: the droop per rotation times (1 - f) / f, with f the fraction corrected per calibration | at most 0.005 % | 0.0018705 | 3.2041e-06 | 3.7005e-07 | ff_hot hirange=0 | extracted array |
| follower_offset | abs(V(TRK) - V(CALH)) of each mismatch sample, 10 us after PRE falls with the offset store on the follower; 0.3 mV keeps the ramp that the slow-mode join leaves in rotation 3 within 0.004 % of full scale (0.013 % per mV at ss_cold, 200 uA range); in the 200 uA range alone, since RANGE switches nothing in the follower or its store | at most 0.3 mV | 0.07 | 0.07 | 0.027 | tt hirange=0 sample 1 | schematic |
| ripple_follower_offset | Ripple over rotation 3 at full scale, 200 uA range, as % of full scale, with the hold-voltage follower's own offset moved by +3.2 mV (trk_inject_na, 480 nA drawn from its load diode) on top of each sample's own; at ss_cold alone, where a mV of common step where the slow-mode capacitors join moves the ripple most, and in the 200 uA range, where a mV on the hold node moves the leg several times as much as in the 2 mA range | at most 0.05 % | 0.017471 |  | 0.0076006 | ss_cold fs_frac=1.0 hirange=0 trk_inject_na=480 sample 1 | extracted array |
| alarm_delay | Time from OUT passing VDD - 1.0 V to ALM high, 0 where ALM rises first, load opened at 5 % of full scale with 100 pF on OUT; the sequencer's two-edge filter adds at most 4 us within the alarm's 10 us | at most 6 us | 0 | 0 | 0 | tt fs_frac=0.05 hirange=1 | extracted array |
| alarm_never | ALM with OUT held at its compliance limit, VDD - 1.5 V at 1 % and 100 % and VDD - 1.6 V at 120 % of full scale, against a tenth of the lowest VDDL | at most 0.16 V | 9.3816e-08 | 7.6105e-09 | 7.377e-09 | ff_hot fs_frac=1.2 hirange=1 open=0 | extracted array |
| alarm_trip_margin | Distance of OUT at its compliance limit below the comparator's threshold VTH; 50 mV is over ten times the input pair's offset sigma | at least 50 mV | 173.53 | 257.82 | 442.13 | ss_cold fs_frac=1.0 hirange=1 open=0 | extracted array |
| alarm_shunt | Current that the alarm takes from NOUT with OUT held at its compliance limit, in ppm of full scale; 10 ppm is 0.001 % | at most 10 ppm | 4.82 | 0.021512 | 0.0031329 | ff_hot fs_frac=0.01 hirange=0 open=0 | extracted array |
| alarm_nout_mv | Largest abs(V(NOUT) - V(NIN)) while the load is open at 5 % of full scale, so that no leg leaving OUT brings a wrong drain voltage into CAL or IN | at most 100 mV | 86.391 | 50.77 | 18.693 | ff_hot fs_frac=0.05 hirange=0 | extracted array |
| alarm_return_mv | Largest abs(V(NOUT) - V(NIN)) in the 8 us after the load returns, at 5 % of full scale | at most 100 mV | 99.079 | 66.545 | 44.821 | ff_hot fs_frac=0.05 hirange=1 | extracted array |
| powerdown_iq_typ | Supply current of VDD and VDDL together with EN low, VIN at 1.2 V and CLK running, worst of OUT at 0 V and at VDD - 1.5 V, both ranges; at tt alone, where the 1 uA budget stands, and ff_hot holds the 20 uA one | at most 1 uA | 0.0041459 | 0.004078 | 0.0040101 | tt hirange=1 | extracted array |
| powerdown_iq_hot | Supply current of VDD and VDDL together with EN low, VIN at 1.2 V and CLK running, worst of OUT at 0 V and at VDD - 1.5 V, both ranges; at ff_hot alone, where the 20 uA budget stands, and tt holds the 1 uA one | at most 20 uA | 0.45395 |  | 0.45394 | ff_hot hirange=1 | extracted array |
| powerdown_leak | OUT leakage with EN low, OUT forced at 0 V and at VDD - 1.5 V, worst of the two in magnitude | at most 100 nA | 18.364 | 14.001 | 0.07205 | ff_hot hirange=0 | extracted array |
| wake_bias_time | Bias settling time after EN rises with the supply already up, from the powered-down operating point, every corner; the start-up bench holds RANGE = 1, since RANGE switches only the trim current after the reference | at most 20 us | 1.9994 | 1.9361 | 1.8456 | ss_cold ramp_us=1 wake=1 | schematic |
| wake_bias_current | Bias reference current after EN rises with the supply already up, every corner; the start-up bench holds RANGE = 1, since RANGE switches only the trim current after the reference | at least 1 uA | 3.3327 | 4.9742 | 7.9213 | ss_cold ramp_us=1 wake=1 | schematic |
| wake_start | Time from EN rising to the start of rotation 3, from the sequencer's own input line, 120 % of full scale | at most 120 us | 105 | 105 | 105 | ff_hot fs_frac=1.2 hirange=1 open_load=1 wake=1 | extracted array |
| gain_over_high | Gain error at 120 % of full scale over rotation 3 after EN rises, 2 mA range, nominal devices | at most 0.2 % | 0.0042024 | 0.0024164 | 0.0024164 | ss_cold fs_frac=1.2 hirange=1 open_load=1 wake=1 | extracted array |
| gain_over_low | Gain error at 120 % of full scale over rotation 3 after EN rises, 200 uA range, nominal devices | at most 0.4 % | 0.0067375 | 0.0067375 | 0.0038656 | tt fs_frac=1.2 hirange=0 open_load=1 wake=1 | extracted array |
| open_alarm_delay | Time from OUT passing VDD - 1.0 V to ALARM high at the pin, through the sequencer's filter, when the load opens at 120 % of full scale with 100 pF on OUT | at most 10 us | 3.8826 | 3.0207 | 2.162 | ss_cold fs_frac=1.2 hirange=1 open_load=1 wake=1 | extracted array |
| open_gain_high | Gain error over rotation 5, which ends within two rotations of the load's return from a 7.5 us open at the start of rotation 4, 120 % of full scale, 2 mA range | at most 0.2 % | 0.0046592 | 0.0029997 | 0.0023966 | ss_cold fs_frac=1.2 hirange=1 open_load=1 wake=1 | extracted array |
| open_gain_low | Gain error over rotation 5, which ends within two rotations of the load's return from a 7.5 us open at the start of rotation 4, 120 % of full scale, 200 uA range | at most 0.4 % | 0.0054482 | 0.0054482 | 0.002615 | tt fs_frac=1.2 hirange=0 open_load=1 wake=1 | extracted array |
| open_ripple | Ripple over rotation 5, which ends within two rotations of the load's return from a 7.5 us open at the start of rotation 4, 120 % of full scale | at most 0.05 % | 0.021045 | 0.010715 | 0.0059344 | ss_cold fs_frac=1.2 hirange=0 open_load=1 wake=1 | extracted array |
| gain_over110_high | Gain error at 110 % of full scale, 2 mA range, nominal devices; at tt alone, since the rows at 120 % run every corner and the gain at 110 % lies between 100 and 120 % | at most 0.2 % | 0.0024088 | 0.0024088 | 0.0024088 | tt fs_frac=1.1 hirange=1 | extracted array |
| gain_over110_low | Gain error at 110 % of full scale, 200 uA range, nominal devices; at tt alone, since the rows at 120 % run every corner and the gain at 110 % lies between 100 and 120 % | at most 0.4 % | 0.0076221 | 0.0076221 | 0.0076221 | tt fs_frac=1.1 hirange=0 | extracted array |
| outpath_over_shift | Output-path transfer shift with OUT swept from 0 V to VDD - 1.6 V at 120 % of full scale, nominal devices, as % of full scale | at most 0.05 % | 0.00072 | 1.5365e-05 | 5.6073e-06 | ff_hot fs_frac=1.2 hirange=0 out_drop=1.6 | extracted array |
| outpath_over_err_high | Output-path transfer error at 120 % of full scale with OUT at VDD - 1.6 V, nominal devices, 2 mA range | at most 0.2 % | 0.00043654 | 0.00015566 | 6.0786e-05 | ff_hot fs_frac=1.2 hirange=1 out_drop=1.6 | extracted array |
| outpath_over_err_low | Output-path transfer error at 120 % of full scale with OUT at VDD - 1.6 V, nominal devices, 200 uA range | at most 0.4 % | 0.0011626 | 0.00018405 | 6.1476e-05 | ff_hot fs_frac=1.2 hirange=0 out_drop=1.6 | extracted array |
<!-- rows: end -->

Two of the project's own rows are not met and stand in signoff/pending: reg_offset_high (3.34 mV at ff_hot
against 0.90 mV) and leg_mismatch_low (0.540 % on sample 1 against 0.5 %), both on mismatch draws that the
power-down switches made anew. Every row of the specification is met, and so is every row of the modes.

The table holds every row of the specification and of the project's own configuration. Worst and best are
taken over the corners (tt at 5.0 V and 27 C, ss_cold at ss, 4.5 V, -40 C, high passives, and ff_hot at ff, 5.5 V,
125 C, low passives), both ranges and
the fixed mismatch seeds that each row names, and typical is the median of the runs at tt. "Extracted array"
means the schematics of every block with leg_array taken from its capacitance-only extraction. Transient runs
in ngspice carry no device noise, so no figure from the whole circuit holds calibration noise. The noise
figures are estimates from .noise.

### Accuracy over mismatch

Twenty fixed mismatch seeds (two sets of ten, `make mc` and `make mc MC_SEED=2` at commit 26b9069, extracted
array) at the worst corner of each row give these spreads; the README lists every seed's signed error and
V(NOUT) - V(NIN).

| Figure over 20 seeds | Mean | Sigma | \|mean\| + 3 sigma | With the noise estimate | Half the limit |
|---|---|---|---|---|---|
| Signed gain error at 90 %, 2 mA range, ff_hot | -0.0004 % | 0.0065 % | 0.020 % | | 0.1 % |
| Signed gain error at 90 %, 200 uA range, ss_cold | -0.0109 % | 0.0104 % | 0.042 % | | 0.2 % |
| Ripple, 2 mA range, ff_hot | 0.0054 % | 0.0011 % | 0.0087 % | 0.018 % | 0.025 % |
| Ripple, 200 uA range, ff_hot | 0.0113 % | 0.0023 % | 0.018 % | 0.027 % | 0.025 % |
| Ripple, 200 uA range, ss_cold | 0.0110 % | 0.0028 % | 0.019 % | 0.028 % | 0.025 % |

The noise estimate adds 3.3 times the slow-mode held noise (0.0027 %, cal_noise at ff_hot in the CI run at
803f654) to each ripple.
Every seed meets every row: the largest ripple is 0.020 % and the largest gain error 0.026 %. With the
follower's offset store the ripple at the 200 uA range fell from a mean of 0.0176 % and a sigma of 0.0064 %
(ss_cold, the same seeds at commit cf27ed5) to 0.0110 % and 0.0028 %, so it meets half its limit unless the
calibration noise, which no transient run carries, is added.

The model's spread over 10,000 draws (`make model` at commit 39c758b, on the circuit before the modes) stands
beside the seeds of that commit's make mc:

| Signed gain error at 90 % | make mc, 20 seeds: mean, sigma | Model, 10,000 draws: mean, sigma |
|---|---|---|
| 2 mA range, ff_hot | +0.0049 %, 0.0183 % | +0.0032 %, 0.0340 % |
| 200 uA range, ss_cold | -0.0096 %, 0.0107 % | -0.0096 %, 0.0136 % |

On that circuit the model's sigma at ff_hot in the 2 mA range was 1.9 times that of the transistors, because its drain-offset
sigma from eight samples of the regulator bench (2.5 mV) was larger than the 1.6 mV of the whole runs, and its
gain per mV at DC (-0.0133 %) was steeper than the whole bench's (-0.0111 %).

### Model figures

The Python model (model/) predicts the output of each slot from parameters fitted to block runs at the same
corner: the untrimmed leg spread (legs bench), the switching charge and overlap split at a slot change and the
hold-switch step (handover bench), each leg's own switching and hold charge (four mismatch samples of the
handover bench), the drain offset V(NOUT) - V(NIN) and its sigma (the regulator bench, nominal and eight
mismatch samples), the legs' gain per volt of that offset and the charge it moves at a slot change (the
regulator and handover benches with the OUT reference moved), the calibration tau and residual in both modes
(trim bench), the hold-node leakage (droop bench) and the held calibration noise (cal_noise bench). Its noise
is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in
transient. The model does not carry the common join step of the slow-mode capacitors (Calibration modes). The
figures below come from `make model` at commit 39c758b, with noise, 1,000 rotations for each ripple and
10,000 mismatch draws (seed 20261224) for each yield, on the circuit before the modes. At commit cf27ed5
`make model` stopped at ff_hot: with nominal devices the legs bench takes the spread of twelve equal legs as
the root of a rounding remainder that came out negative there, ngspice printed it as a complex number, and the
fit refused it; the tt and ss_cold fits ran. The deck now takes the spread in two passes; make model has not
been run again. The model bench in CI (tt) also fits the leg margin from the
headroom deck at full scale and at 120 % of full scale, 194 and 161 mV at tt (CI at cf27ed5), and gives the
wake-up time, 105 us from EN to rotation 3 in the benches' timing and 108 us at most.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Ripple in steady state with noise, RANGE = 1, mean and worst rotation | 0.0106, 0.0194 % | 0.0119, 0.0209 % | 0.0112, 0.0207 % | 0.05 % |
| Ripple in steady state with noise, RANGE = 0, mean and worst rotation | 0.0221, 0.0359 % | 0.0245, 0.0379 % | 0.0196, 0.0335 % | 0.05 % |
| Largest tone at f_clk / 12 = 20.83 kHz and its harmonics, RANGE = 0 | 0.0045 % | 0.0052 % | 0.0038 % | |
| Yield of gain_high, worst draw | 100 %, 0.027 % | 100 %, 0.019 % | 100 %, 0.135 % | 0.2 % |
| Yield of gain_low, worst draw | 100 %, 0.059 % | 100 %, 0.059 % | 100 %, 0.053 % | 0.4 % |
| Yield of ripple in rotation 3 with noise, without the join step, worst draw | 99.94 %, 0.055 % | 99.74 %, 0.058 % | 99.86 %, 0.058 % | 0.05 % |
| Signed gain error at 90 %, RANGE = 1, mean and sigma | +0.0007, 0.0067 % | +0.0030, 0.0040 % | +0.0032, 0.0340 % | |
| Signed gain error at 90 %, RANGE = 0, mean and sigma | -0.0138, 0.0125 % | -0.0096, 0.0136 % | -0.0100, 0.0119 % | |
| Gain error at 1 % of full scale, RANGE = 1 and 0, as % of full scale | -0.0010, -0.0143 % | -0.0002, -0.0120 % | -0.0011, -0.0125 % | |

With each leg's own switching and hold charge and the drain offset drawn, the model's ripple of rotation 3 with
noise exceeds 0.05 % in 0.06 to 0.26 % of the draws, from the calibration noise that no transient run carries.
It leaves out the common join step (Calibration modes), so more parts than that miss the ripple row. The
spread of gain_high at ff_hot is the drain offset's sigma (2.5 mV over the model's eight samples) through the
legs' steep gain there (-0.0133 % per mV at DC). The gain error at low input is set by the fixed charge of the drain switches, so as a
fraction of the reading it grows as the input falls (-1.4 % of reading at 1 % of full scale, RANGE = 0, tt).

The model bench compares the model with the whole circuit at tt, 90 % of full scale, RANGE = 0, with the OUT
regulator's reference lifted by 60 nA through its filter, about +28 mV, where the transistors give about
-0.108 % and a model without the drain terms would give about -0.014 % (model_match). It prints the ripple of
both. With nominal devices the model's ripple of rotation 3 is near 0.00004 %, against 0.0069 % on the
transistors (model bench at commit c1cc14d), because it leaves out the common join step.

The planted fault out_fold_length draws one folding source of the output regulator at L 8 instead of L 10. It
moves V(NOUT) - V(NIN) to +26.8 mV at tt, RANGE = 0, which the row reg_offset_low catches, and it moves the
model's gain error at 90 % of full scale from -0.014 % to -0.144 % (`signoff sim signoff/mirror.toml model
--corner tt --at compare=0` on a patched copy of commit b37434e).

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
rotation 3 (circuit before the drain regulators and the reset start were changed):

| Seed | Ripple of rotation 1 (precharge, fast) | 2 (fast) | 3 (slow) | 4 (slow) | 5 (slow) |
|---|---|---|---|---|---|
| 1 | 13.4 % | 0.016 % | 0.015 % | 0.0088 % | 0.0095 % |
| 2 | 12.2 % | 0.041 % | 0.016 % | 0.012 % | 0.011 % |

From rotation 3 to 4 the hold voltages moved by -0.11 to -0.01 mV (seed 1) and from rotation 4 to 5 by -0.08
to +0.05 mV, so each slow calibration corrects a part of what the fast rotations left. Seed 2 moves all legs up
together by 0.16 to 0.21 mV and then 0.04 to 0.12 mV, the remains of the common join step (Calibration modes).

The droop bench (benches/droop.sp) holds one leg in its slow-mode hold state at DC, reads the leakage at its
hold node and steps the hold voltage to get the leg's gain. At RANGE = 0 it holds the bottom plate of the RANGE
capacitor at the hold voltage, where a precharge leaves it, and adds that plate's leakage through MCH. At 125 C
the hold node leaks 49.6 pA, 8.3 pA of it through MCH, and the slow loop leaves 0.0019 % in steady state against
its 0.005 % row (droop_error, ff_hot, RANGE = 0, `signoff sim signoff/mirror.toml droop trim cal_noise --corner
tt,ss_cold,ff_hot` at commit 26cbc49). The MCH of W/L 2/0.5 used before leaked 591 pA under the same bench
(0.022 %). At tt and ss_cold the leakage is about 0.1 pA.

### Crossings

`make crossings` runs the short block benches once, outside CI, at the crossings of the specification's ranges.
The slow-and-cold crossing (ss, -40 C, 4.5 V) is the ss_cold corner of CI. Figures are from one `make
crossings` at commit 1bf4ef0, extracted array, nominal devices, on the circuit before the drain regulators
were changed. The crossings have not been run again since.

| Crossing | Phase margins out, in, cal, vi (deg) | Handover overlap (ns), error, charge (%) | Trim tau fast, slow (us) | cal_noise, slow (%) | Droop error (%) | Other |
|---|---|---|---|---|---|---|
| ff, 125 C, 4.5 V | 62.9, 58.5, 58.1, 76.6 | 1.32 to 2.01, 0.0078, 0.0086 | 0.30 to 0.49, 7.15 | 0.0024 to 0.0027 | 0.0018 | outpath 0.0012 %, start-up 1.75 us |
| ff, -40 C, 5.5 V | 66.8, 62.3, 61.7, 77.1 | 1.21 to 1.65, 0.011, 0.0075 | 0.22 to 0.33, 4.76 | 0.0016 to 0.0027 | 0.000003 | outpath 0.00046 %, start-up 1.18 us |
| ff devices, high res and cap, 5.5 V, 125 C | 66.6, 62.7, 62.2, 81.6 | 2.10 to 2.71, 0.019, 0.019 | 0.45 to 0.65, 9.59 | 0.0021 to 0.0026 | 0.0027 | outpath 0.0014 % |
| ss devices, low res and cap, 4.5 V, -40 C | 66.6, 62.5, 61.8, 76.5 | 1.21 to 1.75, 0.0082, 0.0051 | 0.22 to 0.38, 5.45 | 0.0022 to 0.0026 | 0.000003 | outpath 0.00069 % |
| tt, 5.5 V, OUT at 0 V | | | | | | outpath 0.00062 %, compliance 0.0010 % |
| ff_hot, 5.5 V, OUT from 0 V | | | | | | compliance 0.0045 % |

Every row is met at every crossing. The slow tau at the high-resistor, high-capacitor crossing (9.59 us) sets
the size of the slow-mode capacitor, and ff_hot at RANGE = 0 sets the noise that it must reach. The follower
bench ran at the four crossings with three mismatch samples each at commit c1cc14d, and the offset store left
at most 0.109 mV (ff, -40 C, 5.5 V) against the row's 0.3 mV.

The modes ran at the two passive-end crossings at commit cf27ed5, nominal devices, where the set resistor sits
at the other end of its tolerance from the CI corners (`make crossings`, the over-range whole runs and the
alarm bench). Every row of the modes is met there:

| Crossing | Gain error at 120 %, rotation 3 | Rotation 5 after an open: gain error, ripple | ALARM at the pin | Alarm trip margin, shunt | NOUT - NIN open, return at 5 % |
|---|---|---|---|---|---|
| ss devices, low res, 4.5 V, -40 C and ff devices, high res, 5.5 V, 125 C, both ranges | at most 0.012 % | at most 0.011 %, 0.022 % | at most 3.94 us | at least 142.7 mV, at most 4.9 ppm | at most 85.7 and 85.8 mV |

At ss devices, low res, 120 % the standard leg keeps 0.069 V above its saturation voltage against the 0.1 V
of the headroom table (make headroom after 5f60d2a, design notes).

## Set-resistor current

The rows exclude the absolute error of the set-resistor current, which you must calibrate if the system needs
an absolute current. Two terms set it:

| Term | Figure | Run |
|---|---|---|
| vi_amp input offset, tt, 10 seeds | -17.2 to +34.1 mV, sigma 14.8 mV (about 1.5 % of full scale) | out_sweep, tt, `--samples 10` |
| Current error from offset and resistor mismatch, tt, 10 seeds | -1.78 to +3.10 % (RANGE = 1), -1.65 to +3.55 % (RANGE = 0) | same |
| Set resistor at nominal devices, tt, 5.0 V | 4.9996 kohm and 49.911 kohm, +0.012 % and +0.188 % of current | out_sweep, tt |
| res_high_po sheet resistance over the PDK's corners | 325 ohm/sq, +13.8 % (res high) and -14.8 % (res low) | PDK model corners |
| Current error over passives and temperature, nominal devices | -17.7 % (res high, 125 C) to +21.9 % (res low, -40 C) | out_sweep at ss_cold, ss_passive_low, ff_hot, ff_passive_high |

Most of the offset comes from the res_high_po degeneration resistors of vi_amp's input pair, which drop about
0.8 V each. The runs were made at commit 933de33 with `signoff sim signoff/mirror.toml out_sweep --corner tt
--samples 10 --at hirange=1,0 --at vstep=2.5` and, with nominal devices, `signoff sim
signoff/crossings/crossings.toml out_sweep --corner tt,ss_cold,ff_hot,ss_passive_low,ff_passive_high --at
hirange=1,0 --at vstep=2.5`. Each figure is read at OUT = 0 V.

## Curves

All curves were simulated with nominal devices and the extracted array. The output current, the hold voltages
and the bias start-up come from `make datasheet` at commit 933de33, before the drain regulators were changed;
the loops and the model's curves were made again at commit 39c758b.

### Output current against OUT voltage

![Output current against OUT voltage](output_current.png)

OUT is forced through 10 ohm at full scale. The transfer moves by at most 0.00022 % of full scale from 0 V to
VDD - 1.5 V, and the current falls by 0.1 % at about VDD - 0.95 V.

### Gain error against input (model)

![Gain error against input](model_gain.png)

The model without noise, rotation 3 after reset, at tt, ss_cold and ff_hot (`make model` at commit 39c758b).
The fixed charge of the drain switches sets the error at low input.

### Ripple spectrum (model, with noise)

![Ripple spectrum](model_spectrum.png)

The slot averages of 1,000 rotations at tt, full scale, with the held noise drawn from the .noise estimate
(`make model` at commit 39c758b). The dots mark the tones at f_clk / 12 and its harmonics.

### Hold voltages from reset

![Hold voltages, RANGE = 1](hold_range1.png)
![Hold voltages, RANGE = 0](hold_range0.png)

The right panel shows the hold voltage of each leg at the end of each of its calibrations, from reset, at tt
with mismatch seed 1 (`make plots` at commit 933de33). The left panel shows the untrimmed spread of twelve legs
against the standard leg from the legs bench.

### Loop gain and phase

| Loop | Phase margin at VIN 0.01, 0.1, 1.0 V, RANGE = 1 | RANGE = 0 |
|---|---|---|
| V-I converter (vi_loop) | 88.3, 83.3, 79.1 deg | 89.7, 89.9, 91.6 deg |
| IN regulator (in_loop) | 65.8, 79.1, 81.5 deg | 72.0, 80.7, 84.0 deg |
| CAL regulator (cal_loop) | 64.2, 79.6, 82.0 deg | 62.8, 82.3, 85.0 deg |
| Output loop, 100 pF (out_loop) | 68.4, 79.4, 81.0 deg | 67.3, 82.1, 84.2 deg |

The loop curves and this table come from `signoff sim signoff/mirror.toml vi_loop in_loop cal_loop out_loop
--corner tt --at hirange=1,0 --at write_data=1` at commit 39c758b, with the changed drain regulators.

![V-I loop](vi_loop.png)
![IN regulator loop](in_loop.png)
![CAL regulator loop](cal_loop.png)
![Output loop](out_loop.png)

### Bias start-up

![Bias start-up](startup.png)

After a 1 us supply ramp the bias settles 1.63, 1.81 and 1.49 us after the ramp ends (tt, ss_cold, ff_hot),
at 4.97, 3.33 and 7.92 uA. It overshoots to 76 to 97 uA during the ramp. With a 1 ms ramp it has settled
before the ramp ends.

## Sequencer

The sequencer counts the slots and decodes sel_in from that count at every slot change, so an upset of the
slot state lasts until the next slot change at most. tb/sequencer_bench.py drives rtl/sequencer.sv in Icarus
through cocotb at 250 kHz and checks every output after every clock edge against a Python model of the leg cycle (tb/sequencer_model.py): sel_in one-hot, sel_cal
on leg s + 1 through slot s and on leg s in its first half, each leg's Gray order, B falling only mid-slot, PRE
in reset and in the first half of every slot of the rotation after reset or a RANGE change, and FAST. RANGE
changes in each half of each of the twelve slots, in reset, inside the precharge and fast rotations and as
pulses that no edge samples. A further case clears sel_in, doubles one of its bits and pushes the slot count out
of range, and sees each recover within three clock edges. The bench first found that PRE lasted 13 slots after a RANGE change, which is
mended (RANGE change, above). tb/reset_tb.sv holds RST_N low from time zero with CLK running, drops EN for
five edges and the alarm input on the way, and checks all 27 output bits for X or Z at 192 edges after release.

The sequencer's reset is RST_N and EN together. It samples the detector's ALM at both clock edges and drives
ALARM high after two high samples in a row; a single sample falls away. ALARM is armed from the first rising
edge after the fast rotations and masked from the moment RANGE moves. The cocotb bench drops EN in each half of a
slot and with RST_N low, sends alarm pulses across one rising and one falling edge (which must not pass) and
across two, holds an alarm across slot changes, and moves RANGE under a held alarm. The eight tests ran with no
failure in the CI run at cf27ed5, and the routed sequencer met setup by 395.96 ns and hold by 0.095 ns with no
routing violation.

flow/run_flow.py runs the stock OpenROAD flow of sky130hd on the sequencer, one thread, with three Liberty
corners of the kit, slow at 100 C and 1.60 V, slow at -40 C and 1.60 V, and fast at -40 C and 1.95 V, a 5 %
derate at each and a hold margin of 0.1 ns. The kit's Liberty stops at 1.60 V and 100 C on the slow side, so
the logic supply's 1.62 V and 125 C corner is timed at those.
The SDC constrains every output against both clock edges, because the lines change at either edge. It reads
the slack from the flow's final report and the violations from its detailed-routing report.

## Layout

![leg_array layout](leg_array.png)

leg_array takes 402.5 x 222.7 um (89,640 um2), as drawn by layout/leg_array.tcl and pictured by `make
layout-plot` at commit 933de33. Each leg is drawn as two halves of two fingers (W 50, L 4) in
one row mirrored about its centre, so every leg and the standard leg share one centroid, with a dummy half at
each end. The degeneration resistors stand in one row with dummies, the standard resistor in the middle. The
hold capacitors, slow-mode capacitors, the filter capacitors and the loop compensation capacitors lie outside
the array and take 0.286 mm2 of MIM in all: 12 legs of 0.0198 mm2, std_ref 0.0214 mm2, vi_amp 0.0056 mm2,
the two reference filters 0.0050 mm2, the 24 gate drivers 0.0046 mm2, bias_gen 0.0038 mm2, the three
regulators 0.0027 mm2, the follower's offset store 0.0025 mm2, the drain reference clamp 0.0016 mm2 and the
alarm 0.0005 mm2, summed from the capacitor sizes in the netlists of commit c1cc14d. Plan for them in the
floorplan.

## Not run

- No RC extraction. leg_array is extracted for capacitance only, and the blocks outside it are simulated from
  their schematics with estimated wire loads.
- No whole-circuit run with mismatch at the crossings of process, supply, temperature and passives. The short
  block benches ran there with nominal devices (`make crossings`).
- No periodic noise analysis. Every noise figure is a .noise estimate carried by the model.
- No row holds the stability of std_ref's hold-voltage follower with its offset store. A step on CALH, run once
  outside the benches, is in the design notes.
- The model leaves out the common join step of the slow-mode capacitors, so it does not reproduce the ripple of
  rotation 3 with nominal devices.
- The short block benches have not been run at the crossings since the drain regulators changed; the modes'
  whole runs and alarm bench ran at the passive-end crossings.
- The powerdown bench's OUT leakage window starts 9 us after OUT steps up, so it reads a settling current, not
  the DC leakage, and the alarm rows hold NOUT's swing at 5 % of full scale only.
- The sequencer layout from the OpenROAD flow is judged for timing and routing only. It is not placed beside
  the analog blocks, and no whole-circuit run uses its extracted netlist.
