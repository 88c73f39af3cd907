"""The peak detector and comparator as the walk sees them: XIN amplitude in, DET out."""

import math


class Detector:
    """DET rises once the amplitude has stood at or above the trip level for the rise delay, and falls once it has
    stood at or below the release level for the fall delay. It starts low, as the detector is equalised while EN is low."""

    def __init__(self, trip, release, rise_delay, fall_delay):
        if not all(math.isfinite(value) for value in (trip, release, rise_delay, fall_delay)):
            raise ValueError("the detector needs finite levels and delays")
        if not 0 < release < trip:
            raise ValueError(f"need 0 < release < trip, got {release} and {trip} Vpp")
        if rise_delay < 0 or fall_delay < 0:
            raise ValueError("the detector's delays cannot be negative")
        self.trip, self.release = trip, release
        self.rise_delay, self.fall_delay = rise_delay, fall_delay
        self.high = False
        self.since = None

    def update(self, amplitude, time):
        """DET at a time, after the amplitude has been this value since the last call."""
        crossing = amplitude <= self.release if self.high else amplitude >= self.trip
        if not crossing:
            self.since = None
            return self.high
        if self.since is None:
            self.since = time
        # a picosecond of slack, so that a delay of whole clock periods is not lost to rounding
        if time - self.since >= (self.fall_delay if self.high else self.rise_delay) - 1e-12:
            self.high = not self.high
            self.since = None
        return self.high

    def as_dict(self):
        return {"trip": self.trip, "release": self.release, "rise_delay": self.rise_delay, "fall_delay": self.fall_delay}

    @classmethod
    def from_dict(cls, data):
        return cls(data["trip"], data["release"], data["rise_delay"], data["fall_delay"])
