"""Cycle model of the calibration FSM, stepped once for each rising edge of CLK_AON."""

TOP_CODE = 31
TRIP_SAMPLES = 4
SYNC_STAGES = 2
DOWN, NONE, UP = -1, 0, 1


class CalibrationFsm:
    def __init__(self, dwell_cycles, blank_cycles, floor_code, start_code):
        if dwell_cycles < 1 or blank_cycles < 1 or not 0 <= floor_code <= TOP_CODE:
            raise ValueError("dwell and blanking need one cycle or more, and the floor must be a code")
        if not floor_code <= start_code <= TOP_CODE:
            raise ValueError(f"start code {start_code} is not between the floor {floor_code} and {TOP_CODE}")
        self.dwell_cycles = dwell_cycles
        self.blank_cycles = blank_cycles
        self.floor_code = floor_code
        self.start_code = start_code
        self.retained = None
        self.reset()

    def reset(self):
        """EN low: full code at once, every output low, both synchronisers cleared, the held code kept."""
        self.code = TOP_CODE
        self.ready = 0
        self.settled = 0
        self.squarer_en = 0
        self.phase = "reset"
        self.release = 0
        self.samples = [0] * SYNC_STAGES
        self.elapsed = 0
        self.run = 0
        self.direction = NONE

    def power_reset(self):
        """RST_N low: as EN low, and the held code is forgotten, so the next wake is cold."""
        self.reset()
        self.retained = None

    def step(self, en, det, rst_n=1):
        """One rising edge with EN, DET and RST_N as they stand at it."""
        if not rst_n:
            self.power_reset()
            return
        if not en:
            self.reset()
            return

        # release through its own two flip-flops
        if self.release < SYNC_STAGES:
            self.release += 1
            if self.release == SYNC_STAGES:
                self.phase = "blank"
            return

        # DET as the FSM sees it, two edges late
        seen = self.samples[-1]
        self.samples = [int(bool(det))] + self.samples[:-1]

        if self.phase == "blank":
            self.elapsed += 1
            if self.elapsed == self.blank_cycles:
                self.phase = "boost"
                self.elapsed = 0
        elif self.phase == "boost":
            if seen:
                self.squarer_en = 1
            self.run = self.run + 1 if seen else 0
            if self.run == TRIP_SAMPLES:
                self.ready = 1
                self.code = self.start_code if self.retained is None else self.retained
                self.phase = "dwell"
        elif self.phase == "dwell":
            self.elapsed += 1
            if self.elapsed == self.dwell_cycles:
                self.elapsed = 0
                self.end_dwell(seen)

    def end_dwell(self, seen):
        if seen:
            if self.direction != UP and self.code > self.floor_code:
                self.code -= 1
                self.direction = DOWN
                return
        elif self.code < TOP_CODE:
            self.code += 1
            if self.direction != DOWN:
                self.direction = UP
                return

        # the direction turned or a limit stopped it
        self.phase = "hold"
        self.settled = 1
        self.retained = self.code


def settle(fsm, detect, limit=None):
    """Runs a model from EN low with DET = detect(code) and returns (code, ready, cycles) once it holds.
    The model keeps the code it held before, so a second call makes a warm wake."""
    fsm.reset()
    if limit is None:
        limit = fsm.blank_cycles + 40 + (TOP_CODE + 2) * (fsm.dwell_cycles + 4)
    for cycle in range(limit):
        fsm.step(1, detect(fsm.code))
        if fsm.phase == "hold":
            return fsm.code, fsm.ready, cycle + 1
    return fsm.code, fsm.ready, limit
