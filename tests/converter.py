"""Behavioural two-stage converter that makes decision records with a known answer."""

VREF = 0.64


class Converter:
    def __init__(self, gain_a=1.8, gain_b=1.8, step_a=0.8 * VREF, step_b=0.8 * VREF, offset=0.0):
        self.gain = (gain_a, gain_b)
        self.step = (step_a, step_b)
        self.offset = offset   # differential, at the input of stage A

    def radices(self):
        """r_A = w1/w2 and r_B = w2/w3 of this converter."""
        (gain_a, gain_b), (step_a, step_b) = self.gain, self.step
        return gain_b * step_a / step_b, gain_a * step_b / step_a

    def run(self, residue, first=0, forced=None):
        decisions = [0] * 16
        for k in range(first, 16):
            stage = k % 2
            decision = 1 if residue > 0 else 0
            if forced is not None and k == first:
                decision = forced
            decisions[k] = decision
            residue = self.gain[stage] * residue - self.step[stage] * (2 * decision - 1)
        return decisions

    def convert(self, vin):
        return self.run(vin + self.offset)

    def calibration(self):
        """The four forced records: A+, A-, B+, B- at zero input."""
        return [self.run(self.offset, 0, 1), self.run(self.offset, 0, 0),
                self.run(0.0, 1, 1), self.run(0.0, 1, 0)]
