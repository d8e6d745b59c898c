# ------------------------------------------------------------------------------
# detector.py              Peak nodes, enable and standby draw
# ------------------------------------------------------------------------------

from dataclasses import dataclass


@dataclass(frozen=True)
class Detector:
    capacitance: float            # F, each peak node
    sink: float                   # A, each node's discharge while EN is high
    diode_drop: float             # V, electrode peak to peak node
    threshold: float              # V, falling threshold of the first stage
    standby: float                # A, store draw once EN is low

    @classmethod
    def from_values(cls, values):
        return cls(capacitance=1e-12 * values["cpeak_pf"],
                   sink=1e-12 * values["isink_pa"],
                   diode_drop=values["vpeak_drop_v"],
                   threshold=values["vfall_v"],
                   standby=1e-9 * values["istandby_na"])

    def peak_level(self, electrode_peak):
        # V_PD, the active electrode peak less a diode drop
        # (Conveil Architecture, section 4)
        return max(electrode_peak - self.diode_drop, 0.0)

    def disable_delay(self, electrode_peak):
        # C (V_PD - V_fall) / I_dis (Conveil Architecture, section 4)
        level = self.peak_level(electrode_peak)
        if level <= self.threshold:
            return 0.0
        return self.capacitance * (level - self.threshold) / self.sink


class Gate:
    """Two peak nodes and EN over a record. The comparator is enabled only
    while the electrodes carry an alternating signal (Full-Wave Rectifier
    with Vibration Detector for Vibrational Energy Harvesting Systems,
    section II). EN is asserted while both nodes are above the falling
    threshold (Conveil Architecture, section 3.2). A node that falls below it
    is pulled to VSS by its own first stage. The nodes only discharge while
    EN is high, because the sink comes from the bias. The third, bias-free
    hold node is left out, since its 25 ms is short against a record."""

    def __init__(self, detector, gated=True):
        self.detector = detector
        self.gated = gated
        self.nodes = [0.0, 0.0]

    @property
    def enabled(self):
        if not self.gated:
            return True
        return all(node > self.detector.threshold for node in self.nodes)

    def step(self, span, electrode_peaks):
        """Advance by span seconds with each electrode's peak over that span."""
        sink = self.detector.sink * span / self.detector.capacitance if self.enabled else 0.0
        for side, peak in enumerate(electrode_peaks):
            node = max(self.nodes[side] - sink, self.detector.peak_level(peak))
            self.nodes[side] = node if node > self.detector.threshold else 0.0
        return self.enabled
