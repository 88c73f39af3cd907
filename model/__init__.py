"""Envelope model and waveform measurements for the wasabi-pierce oscillator."""
