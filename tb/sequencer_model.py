# Leg cycle of the sequencer

LEGS = 12
PRECHARGE_SLOTS = LEGS
FAST_SLOTS = 2 * LEGS

# RST_N and RANGE each pass two rising-edge flip-flops before the slot logic sees them.
# Slot 0 then runs for one period with PRE low before the first slot change.
SYNC_EDGES = 2

OUT, CAL, IN_A, IN_B = (0, 0), (0, 1), (1, 1), (1, 0)
NEXT_STATE = {OUT: CAL, CAL: IN_A, IN_A: IN_B, IN_B: OUT}


class SequencerModel:
    """Expected lines of the sequencer, advanced edge by edge."""

    def __init__(self):
        self.range_level = 0
        self.alarm_level = 0
        self.assert_reset()

    def assert_reset(self):
        self.in_reset = True
        self.edges_since_release = 0
        self.slot = 0
        self.first_half = False
        self.rotation_slot = 0
        self.range_samples = []
        self.range_sync = [0, 0]
        self.range_last = 0
        self.alarm_rise = 0
        self.alarm_fall = 0
        self.alarm_armed = 0

    def release_reset(self):
        self.in_reset = False
        self.edges_since_release = 0
        self.range_samples = []

    def set_range(self, level):
        self.range_level = int(level)

    def set_alarm(self, level):
        self.alarm_level = int(level)

    @property
    def running(self):
        return not self.in_reset and self.edges_since_release >= SYNC_EDGES

    def rising(self):
        if self.in_reset:
            return

        # alarm sample, arming and the range registers, from the values before the edge
        self.alarm_armed = 1 - self.expected()["fast"]
        self.alarm_rise = self.alarm_level
        self.range_last = self.range_sync[1] if self.running else self.range_sync[0]
        self.range_sync = [self.range_level, self.range_sync[0]]

        self.edges_since_release += 1
        self.range_samples.append(self.range_level)
        if self.edges_since_release <= SYNC_EDGES:
            return

        # advance the slot
        self.slot += 1
        self.first_half = True

        # restart the precharge rotation on a synchronised RANGE change
        samples = self.range_samples
        seen = len(samples) - SYNC_EDGES
        changed = seen >= 2 and samples[seen - 1] != samples[seen - 2]
        if changed or self.slot == 1:
            self.rotation_slot = 1
        else:
            self.rotation_slot += 1

    def falling(self):
        if self.in_reset:
            return
        self.alarm_fall = self.alarm_level
        if self.running:
            self.first_half = False

    def range_moving(self):
        return any(level != self.range_last for level in (self.range_level, *self.range_sync))

    def alarm(self, fast):
        held = self.alarm_rise and self.alarm_fall and self.alarm_armed
        return int(bool(held) and not fast and not self.range_moving())

    def expected(self):
        if not self.running:
            return {"sel_in": 1, "sel_cal": 1 << 1, "pre": 1, "fast": 1, "alarm": self.alarm(1)}

        leg = self.slot % LEGS
        following = (self.slot + 1) % LEGS
        sel_cal = 1 << following
        if self.first_half:
            sel_cal |= 1 << leg

        position = self.rotation_slot
        pre = int(self.first_half and position <= PRECHARGE_SLOTS)
        fast = int(position < FAST_SLOTS or (position == FAST_SLOTS and self.first_half))
        return {"sel_in": 1 << leg, "sel_cal": sel_cal, "pre": pre, "fast": fast, "alarm": self.alarm(fast)}


def leg_states(sel_in, sel_cal):
    return [((sel_in >> leg) & 1, (sel_cal >> leg) & 1) for leg in range(LEGS)]


def gray_step_ok(before, after):
    return after == before or NEXT_STATE.get(before) == after


def one_hot(value):
    return value != 0 and value & (value - 1) == 0
