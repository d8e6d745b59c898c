# ------------------------------------------------------------------------------
# detector.py              Peak nodes, hold node, wake and enable
# ------------------------------------------------------------------------------

from dataclasses import dataclass


@dataclass(frozen=True)
class Detector:
    capacitance: float            # F, each peak node
    sink: float                   # A, each node's discharge while EN is high
    diode_drop: float             # V, electrode peak to peak node
    fraction: float               # k, falling threshold over VSTO
    wake: float                   # V, VFWR above VSTO that sets the hold node
    hold: float                   # s, EN held after the hold node's last set
    standby: float                # A, store draw once EN is low

    @classmethod
    def from_values(cls, values):
        return cls(capacitance=1e-12 * values["cpeak_pf"],
                   sink=1e-12 * values["isink_pa"],
                   diode_drop=values["vpeak_drop_v"],
                   fraction=values["kfall"],
                   wake=1e-3 * values["vwake_mv"],
                   hold=1e-3 * values["thold_ms"],
                   standby=1e-9 * values["istandby_na"])

    def threshold(self, store):
        # k VSTO (Conveil Architecture, sections 3.2 and 4)
        return self.fraction * store

    def peak_level(self, electrode_peak):
        # V_PD, the active electrode peak less a diode drop
        # (Conveil Architecture, section 4)
        return max(electrode_peak - self.diode_drop, 0.0)

    def disable_delay(self, electrode_peak, store):
        # C (V_PD - k VSTO) / I_dis (Conveil Architecture, section 4)
        level = self.peak_level(electrode_peak)
        if level <= self.threshold(store):
            return 0.0
        return self.capacitance * (level - self.threshold(store)) / self.sink

    def wakes(self, electrode_peak, store):
        # VFWR above VSTO by the wake point (Conveil Architecture, section 3.2)
        return electrode_peak > store + self.wake


class Gate:
    """Two peak nodes, the hold node and EN over a record. The comparator is
    enabled only while the electrodes carry an alternating signal (Full-Wave
    Rectifier with Vibration Detector for Vibrational Energy Harvesting
    Systems, section II). EN is asserted while both nodes are above k VSTO or
    while the hold node is set (Conveil Architecture, section 3.2).

    While EN is low the peak nodes are clamped to VSS, so only the wake can
    raise EN: an electrode peak above VSTO plus the wake point sets the hold
    node, and the nodes charge once EN is high. While EN is high, every
    conduction sets the hold node again. The nodes discharge only while EN is
    high, because the sink comes from the bias."""

    def __init__(self, detector, gated=True):
        self.detector = detector
        self.gated = gated
        self.nodes = [0.0, 0.0]
        self.held = 0.0
        self.store = 0.0

    @property
    def above(self):
        return all(node > self.detector.threshold(self.store) for node in self.nodes)

    @property
    def enabled(self):
        if not self.gated:
            return True
        return self.held > 0 or self.above

    def step(self, span, electrode_peaks, store, conducting=False):
        """Advance by span seconds with each electrode's peak over that span,
        the store voltage and whether the pass device conducted in it."""
        self.store = store
        detector = self.detector
        woken = detector.wakes(max(electrode_peaks), store)

        if self.enabled:
            sink = detector.sink * span / detector.capacitance
            self.nodes = [max(node - sink, detector.peak_level(peak))
                          for node, peak in zip(self.nodes, electrode_peaks)]
            self.held = max(self.held - span, 0.0)
            if conducting or woken:
                self.held = detector.hold
        elif woken:
            self.held = detector.hold

        if not self.enabled:
            self.nodes = [0.0, 0.0]
        return self.enabled
