"""Cycle model of the calibration FSM, stepped once for each rising edge of CLK_AON."""

TOP_CODE = 31
TRIP_SAMPLES = 4
SYNC_STAGES = 2


class CalibrationFsm:
    def __init__(self, dwell_cycles=8192, blank_cycles=128, floor_code=8):
        if dwell_cycles < 1 or blank_cycles < 1 or not 0 <= floor_code <= TOP_CODE:
            raise ValueError("dwell and blanking need one cycle or more, and the floor must be a code")
        self.dwell_cycles = dwell_cycles
        self.blank_cycles = blank_cycles
        self.floor_code = floor_code
        self.reset()

    def reset(self):
        """EN low: full code at once, ready low, both synchronisers cleared."""
        self.code = TOP_CODE
        self.ready = 0
        self.phase = "reset"
        self.release = 0
        self.samples = [0] * SYNC_STAGES
        self.elapsed = 0
        self.run = 0

    def step(self, en, det):
        """One rising edge with EN and DET as they stand at it."""
        if not en:
            self.reset()
            return

        # EN release through its own two flip-flops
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
        elif self.phase == "boost":
            self.run = self.run + 1 if seen else 0
            if self.run == TRIP_SAMPLES:
                self.ready = 1
                self.walk_down()
        elif self.phase == "dwell":
            self.elapsed += 1
            if self.elapsed == self.dwell_cycles:
                if not seen:
                    self.code += 1
                    self.phase = "hold"
                else:
                    self.walk_down()

    def walk_down(self):
        if self.code > self.floor_code:
            self.code -= 1
            self.phase = "dwell"
            self.elapsed = 0
        else:
            self.phase = "hold"


def settle(dwell_cycles, blank_cycles, floor_code, detect, limit=None):
    """Runs the model from EN's release with DET = detect(code) and returns (code, ready, cycles) once it holds."""
    fsm = CalibrationFsm(dwell_cycles, blank_cycles, floor_code)
    if limit is None:
        limit = blank_cycles + 40 + (TOP_CODE + 1) * (dwell_cycles + 4)
    for cycle in range(limit):
        fsm.step(1, detect(fsm.code))
        if fsm.phase == "hold":
            return fsm.code, fsm.ready, cycle + 1
    return fsm.code, fsm.ready, limit
