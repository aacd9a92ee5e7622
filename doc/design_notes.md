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
