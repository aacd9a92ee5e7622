#!/usr/bin/env python3
"""Model bench: block runs, parameter fit, prediction and one whole-circuit run"""

import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import handover_run  # noqa: E402
import whole_post  # noqa: E402
from model import fit, mirror  # noqa: E402

BENCHES = ROOT / "benches"
SEQUENCER = ROOT / "build" / "rtl" / "sequencer.vvp"

# block decks of the fit: name, deck, own parameters
BLOCKS = [
    ("legs", "legs.sp", {}),
    ("handover", "handover.sp", {}),
    ("trim_fast", "trim.sp", {"slow": 0}),
    ("trim_slow", "trim.sp", {"slow": 1}),
    ("droop", "droop.sp", {"slow": 1}),
    ("noise_fast", "cal_noise.sp", {"slow": 0}),
    ("noise_slow", "cal_noise.sp", {"slow": 1}),
]

# mismatch samples of the spread fits, and the reference shift of the drain-offset fits and of the comparison
HANDOVER_SEEDS = (101, 102, 103, 104)
REGULATOR_SEEDS = (201, 202, 203, 204, 205, 206, 207, 208)
MOVED_NA = 60.0

# A bench current from NIN into the OUT regulator's reference filter lifts that reference by I R.
INJECT = """
.param vos_inject_na=0
ivos_inject {nin} {nref} dc {{vos_inject_na*1n}}
"""

# V(NOUT) - V(NIN) before the first slot change of the handover bench
HANDOVER_OFFSET = """
let nout_less_nin = v(nout) - v(nin)
meas tran vout_in_v avg nout_less_nin from=140n to=190n
let vout_in_mv = vout_in_v*1000
print vout_in_mv
"""

# Output current over the set-resistor voltage in the regulator bench, at its last point
# The V-I loop holds the input leg's current, so only the ratio's relative change is used.
LEG_RATIO = """
if length(v(out)) > 1
  meas tran out_last find v(out) at=40u
  meas tran rtop_last find v(rtop) at=40u
else
  let out_last = v(out)
  let rtop_last = v(rtop)
end
let leg_ratio = out_last/rtop_last
print leg_ratio
"""

# The step of H2 when S_hold opens at the second slot change of the handover bench. Leg 2 has then settled
# for 1 us, so its hold voltage is flat before the step, and H2 is left alone after it.
HOLD_STEP = """
let hold_before_at = hold_o_e2 - 2n
meas tran hold_before find v(h2) at=$&hold_before_at
meas tran hold_after find v(h2) at=1450n
let hold_step_v = hold_after - hold_before
print hold_step_v
"""


class BenchError(Exception):
    pass


def strip_parameters(text, names):
    """The deck with its own values of names taken out of its .param lines."""
    lines = []
    for line in text.splitlines():
        if not re.match(r"\s*\.param\b", line, re.I):
            lines.append(line)
            continue
        pairs = re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)", line[line.lower().index(".param") + 6:])
        kept = [f"{name}={value}" for name, value in pairs if name.lower() not in names]
        if kept:
            lines.append(".param " + " ".join(kept))
    return "\n".join(lines)


def inline(text):
    """The text with every .include of a project file written out in place."""
    def read(match):
        return inline((ROOT / match[1]).read_text())
    return re.sub(r"(?im)^\.include\s+\$ROOT/(\S+)\s*$", read, text)


def compose(template, header, netlist, values):
    """A deck with the corner's header and cells first and the given parameters in place of its own."""
    body = inline(template).replace("$ROOT/build/rtl/sequencer.vvp", "./sequencer.vvp").replace("$ROOT", str(ROOT))
    body = re.sub(r"(?im)^\.end\s*$", "", body).rstrip("\n")
    title, rest = body.split("\n", 1)
    rest = strip_parameters(rest, {name.lower() for name in values})
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".param {name}={value}" for name, value in values.items()]
    return "\n".join(lines + [rest, ".end", ""])


def with_lines(template, before_control, in_control):
    """The deck with lines added before its .control block and at the end of it."""
    if template.count(".endc") != 1 or template.count(".control") != 1:
        raise BenchError("a block deck must hold one .control block")
    template = template.replace(".control", before_control + ".control")
    return template.replace(".endc", in_control + ".endc")


def handover_template(netlist_text):
    """The handover deck with its switch probes filled in, the hold step and drain offset added."""
    template = (BENCHES / "handover.sp").read_text()
    if template.count("save v(vdd) ") != 1:
        raise BenchError("the handover deck must save v(vdd) in one save line")
    template = template.replace("save v(vdd) ", "save v(nout) v(nin) v(vdd) ")
    template = handover_run.fill_switches(template, handover_run.switch_probes(netlist_text), "v(h2)")
    return with_lines(template, INJECT.format(nin="nin", nref="nref_out"), HOLD_STEP + HANDOVER_OFFSET)


# Leg 0's margin above its saturation voltage, from the headroom deck's circuit at its operating point
LEG_MARGIN = """
.control
op
let leg_margin = v(s0) - v(xlegs.d0) - abs(@m.xlegs.{device}.{pfet}[vdsat])
print leg_margin
.endc
"""


def leg_device(netlist_text, drain="d0", source="s0"):
    """Name of a leg_array PMOS between drain and source, in the schematic or its extraction, lower case."""
    for line in handover_run.subcircuit(netlist_text, "leg_array"):
        words = line.split()
        if line[0] not in "xXmM" or len(words) < 6 or "pfet" not in words[5].lower():
            continue
        if {words[1].lower(), words[3].lower()} == {drain, source}:
            return words[0].lower()
    raise BenchError(f"no PMOS joins {drain} and {source} in leg_array")


def headroom_template(netlist_text):
    """The headroom deck's circuit with a control block that reads leg 0's margin alone."""
    text = (BENCHES / "headroom.sp").read_text()
    if text.count(".control") != 1:
        raise BenchError("the headroom deck must hold one .control block")
    circuit = text[:text.index(".control")]
    return circuit + LEG_MARGIN.format(device=leg_device(netlist_text), pfet=handover_run.PFET) + ".end\n"


def regulator_template(moved=False):
    """The regulator offset deck with the reference shift and the legs' DC ratio added.

    A moved reference stands off NIN by design, so its run checks the settling of the CAL filter alone.
    """
    template = (BENCHES / "reg_offset.sp").read_text()
    if moved:
        term = "abs(nref_out_volts - nin_volts) + "
        if template.count(term) != 2:
            raise BenchError("the regulator deck's settling checks have changed")
        template = template.replace(term, "")
    return with_lines(template, INJECT.format(nin="nin", nref="nref_out"), LEG_RATIO)


def mismatch_header(header, seed, folder):
    """A copy of the corner's header with device mismatch on and a seed of the model's own."""
    text = Path(header).read_text()
    text, switched = re.subn(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*\d+", ".param MC_MM_SWITCH=1", text)
    text, seeded = re.subn(r"(?im)^(\.option\b.*?\bseed\s*=\s*)\d+", rf"\g<1>{seed}", text)
    if switched != 1 or seeded != 1:
        raise BenchError(f"the header {header} does not hold one mismatch switch and one seed")
    path = folder / f"header_seed{seed}.spice"
    path.write_text(text)
    return str(path)


def simulate(name, deck, folder):
    """Run one deck with one ngspice thread; its 'name = number' values."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    errors = [line for line in text.splitlines() if re.match(r"\s*Error\b", line) or "simulation(s) aborted" in line]
    if done.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed: {errors[:2] or done.returncode}")
    return whole_post.read_values(text)


def setting(environment, name, default):
    word = environment.get(f"SIGNOFF_{name}")
    return float(word) if word else default


def report(name, value):
    print(f"{name} = {value:.6e}")


def main():
    environment = os.environ
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        if not environment.get(name):
            raise BenchError(f"{name} is not set")
    folder = Path(environment["SIGNOFF_DIR"])
    header, netlist = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
    corner = environment["SIGNOFF_CORNER"]
    temp = setting(environment, "TEMP", 27.0)
    hirange = int(setting(environment, "HIRANGE", 0))
    fs_frac = setting(environment, "FS_FRAC", 0.9)
    compare = int(setting(environment, "COMPARE", 1))
    common = {"vdd": environment["SIGNOFF_VDD"], "vddl": environment.get("SIGNOFF_VDDL", "1.8"), "hirange": hirange}
    if not environment.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")

    # block runs, two at a time
    netlist_text = Path(netlist).read_text()
    handover = handover_template(netlist_text)
    regulator = regulator_template()
    decks = {}
    for name, deck, own in BLOCKS:
        template = handover if name == "handover" else (BENCHES / deck).read_text()
        decks[name] = compose(template, header, netlist, common | own)
    decks["handover_moved"] = compose(handover, header, netlist, common | {"vos_inject_na": MOVED_NA})
    decks["drain"] = compose(regulator, header, netlist, common)
    decks["drain_moved"] = compose(regulator_template(moved=True), header, netlist, common | {"vos_inject_na": MOVED_NA})
    headroom = headroom_template(netlist_text)
    for name, fs, drop in (("headroom_full", 1.0, 1.5), ("headroom_over", mirror.OVER_FS, 1.6)):
        decks[name] = compose(headroom, header, netlist, common | {"hirange": 1, "fs_frac": fs, "out_drop": drop})
    for seed in HANDOVER_SEEDS:
        decks[f"handover_seed{seed}"] = compose(handover, mismatch_header(header, seed, folder), netlist, common)
    for seed in REGULATOR_SEEDS:
        decks[f"drain_seed{seed}"] = compose(regulator, mismatch_header(header, seed, folder), netlist, common)
    print(f"model: {len(decks)} block runs at {corner}, RANGE = {hirange}, "
          f"{len(HANDOVER_SEEDS) + len(REGULATOR_SEEDS)} of them with mismatch", file=sys.stderr)
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(simulate, name, deck, folder) for name, deck in decks.items()}
        runs = {name: future.result() for name, future in futures.items()}
    benches = {name: values for name, values in runs.items() if "_seed" not in name}
    benches["handover_samples"] = [runs[f"handover_seed{seed}"] for seed in HANDOVER_SEEDS]
    benches["drain_samples"] = [runs[f"drain_seed{seed}"] for seed in REGULATOR_SEEDS]

    # fit and prediction
    params = fit.fit(benches, corner, hirange, temp)
    params.leg_margin_full_v = whole_post.need(benches["headroom_full"], "leg_margin")
    params.leg_margin_over_v = whole_post.need(benches["headroom_over"], "leg_margin")
    (folder / "model_params.json").write_text(json.dumps(params.as_dict(), indent=2) + "\n")
    result = mirror.simulate(params, fs_frac, 3)
    model_gain = (mirror.rotation_transfer(result, 3) - 1) * 100
    print(f"model: fitted parameters in {folder / 'model_params.json'}", file=sys.stderr)
    report("tau_fast_us", params.tau_fast_s * 1e6)
    report("tau_slow_us", params.tau_slow_s * 1e6)
    report("fraction_slow", mirror.correction_fraction(mirror.SLOT_S - params.hold_lag_s - params.hold_lead_s,
                                                       params.tau_slow_s))
    report("residual_ppm", params.residual * 1e6)
    report("leg_sigma_pct", params.sigma_pct)
    report("leak_pa", params.leak_a * 1e12)
    report("droop_pct_per_rotation", mirror.droop_rate(params, 1.0, True) * 12 * mirror.SLOT_S * 100)
    report("gate_charge_in_fc", params.gate_charge_in_c * 1e15)
    report("gate_charge_out_fc", params.gate_charge_out_c * 1e15)
    report("split_in_ps", params.split_in_s * 1e12)
    report("split_out_ps", params.split_out_s * 1e12)
    report("hold_charge_fc", params.hold_charge_c * 1e15)
    report("charge_in_sigma_fc", params.charge_in_sigma_c * 1e15)
    report("charge_out_sigma_fc", params.charge_out_sigma_c * 1e15)
    report("hold_charge_sigma_fc", params.hold_charge_sigma_c * 1e15)
    report("drain_offset_mv", params.drain_offset_v * 1e3)
    report("drain_offset_sigma_mv", params.drain_offset_sigma_v * 1e3)
    report("drain_gain_pct_per_mv", params.drain_gain_per_v * 1e-3 * 100)
    report("drain_charge_in_ff", params.drain_charge_in_f * 1e15)
    report("drain_charge_out_ff", params.drain_charge_out_f * 1e15)
    report("slot_change_pct", mirror.slot_change_error(params, fs_frac) * 100)
    report("held_noise_slow_estimate_pct", mirror.held_noise_sigma(params, 1.0, True) * 100)
    report("ktc_slow_estimate_pct", mirror.ktc_sigma(params, 1.0, True) * 100)
    report("model_ripple_pct", mirror.rotation_ripple_pct(result, 3))
    report("model_gain_err_pct", model_gain)
    report("leg_margin_full_mv", mirror.leg_margin_v(params, 1.0) * 1e3)
    report("leg_margin_over_mv", mirror.leg_margin_v(params, mirror.OVER_FS) * 1e3)
    report("headroom_loss_over_mv", mirror.headroom_loss_v(params) * 1e3)
    # the whole bench's first rising edge comes 1 us after EN, and the latest one period after it
    report("wake_start_us", mirror.wake_start_s(1e-6) * 1e6)
    report("wake_start_worst_us", mirror.wake_start_s(mirror.SLOT_S) * 1e6)
    if not compare:
        print("model: no whole-circuit run (compare = 0)", file=sys.stderr)
        return 0

    # prediction with the OUT regulator's reference moved, from the regulator bench's own shift
    moved = mirror.Parameters.from_dict(params.as_dict() | {"drain_offset_v": need_mv(benches["drain_moved"]) * 1e-3})
    moved_result = mirror.simulate(moved, fs_frac, 3)
    moved_gain = (mirror.rotation_transfer(moved_result, 3) - 1) * 100
    report("compare_model_vout_in_mv", moved.drain_offset_v * 1e3)
    report("compare_model_gain_err_pct", moved_gain)
    report("compare_model_ripple_pct", mirror.rotation_ripple_pct(moved_result, 3))

    # whole circuit at the same corner, nominal devices, the same reference shift
    shutil.copy(SEQUENCER, folder / "sequencer.vvp")
    values = common | {"fs_frac": fs_frac, "vos_inject_na": MOVED_NA}
    deck = compose((BENCHES / "whole.sp").read_text(), header, netlist, values)
    print(f"model: whole-circuit run with the OUT reference lifted by {MOVED_NA:g} nA through its filter", file=sys.stderr)
    figures = whole_post.whole_figures(simulate("whole", deck, folder))
    transistor_gain = (figures["transfer"] - 1) * 100
    report("transistor_vout_in_mv", figures["vout_in_mv"])
    report("transistor_gain_err_pct", transistor_gain)
    report("transistor_ripple_pct", figures["ripple_pct"])
    report("gain_delta_pct", abs(moved_gain - transistor_gain))
    return 0


def need_mv(values):
    return whole_post.need(values, "vout_in_mv")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, whole_post.MeasureError, handover_run.BenchError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
