"""Sampled loop model: the master and slave lines as measured per-code delays, the detector's decision and the
divider's update timing, one update at a time."""

import json
import math
import random
from dataclasses import dataclass
from pathlib import Path

import numpy as np

PS = 1e-12
MASTER_CODES = 129
SLAVE_CODES = 33
ACQUISITION_RANGE = 5
LAUNCH_OFFSET_LIMIT = 20 * PS


@dataclass(frozen=True)
class Blocks:
    """Measured blocks at one corner, delays in seconds.

    master[band][M] runs from the common WCK point to the detector's data pin, less the reference buffer
    to its clock pin. slave_rise and slave_fall hold the strobe delay of either edge against S. The
    detector decides up (fb early) when fb minus ref at its pins is below threshold, and at random inside
    the metastable window centred on it. A single edge let through the gate after the line has idled, as in
    an acquisition update, comes launch_offset later than the master table. A band in passed_over was
    measured only at the codes the band search reads while it passes over the band, and holds NaN at every
    other code.
    """
    master: dict
    slave_rise: dict
    slave_fall: dict
    threshold: float
    window: float
    launch_offset: float
    about: dict
    passed_over: frozenset = frozenset()

    def __post_init__(self):
        if not self.master:
            raise ValueError("no band was measured")
        if set(self.master) != set(self.slave_rise) or set(self.master) != set(self.slave_fall):
            raise ValueError("master and slave tables cover different bands")
        if not set(self.passed_over) <= set(self.master):
            raise ValueError(f"passed-over bands {sorted(self.passed_over)} are not all in the block data")
        for band in self.master:
            if band not in range(4):
                raise ValueError(f"band {band!r} is not 0 to 3")
            for name, table, size in (("master", self.master, MASTER_CODES), ("slave rise", self.slave_rise,
                                      SLAVE_CODES), ("slave fall", self.slave_fall, SLAVE_CODES)):
                values = table[band]
                if values.shape != (size,):
                    raise ValueError(f"{name} table of band {band} has {values.size} codes, not {size}")
                measured = values[~np.isnan(values)] if band in self.passed_over else values
                if measured.size == 0 or not np.all(np.isfinite(measured)) or np.any(measured <= 0):
                    raise ValueError(f"{name} table of band {band} holds a delay that is not a positive number")
        for name in ("threshold", "window"):
            if not np.isfinite(getattr(self, name)):
                raise ValueError(f"detector {name} is not a number")
        if self.window < 0:
            raise ValueError("the metastable window is negative")
        if not abs(self.launch_offset) <= LAUNCH_OFFSET_LIMIT:
            raise ValueError(f"launch offset {self.launch_offset / PS} ps is not a number within "
                             f"{LAUNCH_OFFSET_LIMIT / PS:.0f} ps")

    @property
    def bands(self):
        return sorted(self.master)

    def master_delay(self, band, code):
        return self._read(self.master, "master", band, code)

    def acquisition_delay(self, band, code):
        """Dm of the single edge that an acquisition update launches."""
        return self.master_delay(band, code) + self.launch_offset

    def strobe_delay(self, band, code, edge="rise"):
        table = self.slave_rise if edge == "rise" else self.slave_fall
        return self._read(table, f"slave {edge}", band, code)

    @staticmethod
    def _read(tables, name, band, code):
        value = float(tables[band][code]) if band in tables else math.nan
        if math.isnan(value):
            raise Unmeasured(name, band, code)
        return value

    def _table(self, tables, band):
        if band not in tables or band in self.passed_over:
            raise ValueError(f"band {band} was not measured at every code")
        return tables[band]

    def band_tables(self, band):
        """The master, slave rising and slave falling tables of a band measured at every code."""
        return {"master": self._table(self.master, band), "slave rise": self._table(self.slave_rise, band),
                "slave fall": self._table(self.slave_fall, band)}

    def fine_steps(self, band):
        return np.diff(self._table(self.master, band))

    def slave_steps(self, band):
        return np.concatenate([np.diff(self._table(self.slave_rise, band)),
                               np.diff(self._table(self.slave_fall, band))])

    def to_json(self):
        record = {
            "about": self.about,
            "detector": {"threshold_ps": self.threshold / PS, "window_ps": self.window / PS},
            "launch_offset_ps": self.launch_offset / PS,
            "bands": {str(band): {"master_ps": _listed(self.master[band]),
                                  "slave_rise_ps": _listed(self.slave_rise[band]),
                                  "slave_fall_ps": _listed(self.slave_fall[band])} for band in self.bands},
        }
        for band in self.passed_over:
            record["bands"][str(band)]["passed_over"] = True
        return json.dumps(record, indent=1)

    @classmethod
    def from_json(cls, text):
        try:
            record = json.loads(text)
            bands = {int(band): tables for band, tables in record["bands"].items()}
            return cls({band: _array(tables["master_ps"]) for band, tables in bands.items()},
                       {band: _array(tables["slave_rise_ps"]) for band, tables in bands.items()},
                       {band: _array(tables["slave_fall_ps"]) for band, tables in bands.items()},
                       float(record["detector"]["threshold_ps"]) * PS,
                       float(record["detector"]["window_ps"]) * PS,
                       float(record["launch_offset_ps"]) * PS,
                       dict(record.get("about", {})),
                       frozenset(band for band, tables in bands.items() if tables.get("passed_over") is True))
        except (KeyError, TypeError, AttributeError, json.JSONDecodeError) as error:
            raise ValueError(f"garbled block data: {error!r}") from None

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ValueError(f"{path} is missing")
        return cls.from_json(path.read_text())


def _listed(table):
    """Delays in ps, an unmeasured code as null."""
    return [None if math.isnan(value) else value for value in (table / PS).tolist()]


def _array(values):
    array = np.asarray(values, dtype=float) * PS
    if array.ndim != 1:
        raise ValueError("a delay table is not a list")
    return array


class Unmeasured(ValueError):
    """A run read a code that the block data does not hold."""

    def __init__(self, table, band, code):
        super().__init__(f"{table} code {code} of band {band} was not measured")
        self.table = table
        self.band = band
        self.code = code


class Detector:
    """The detector's decision from the skew of fb against ref at its pins, up = 1 when fb is early."""

    def __init__(self, threshold, window, seed):
        self.threshold = threshold
        self.window = window
        self.random = random.Random(seed)
        self.random_bits = 0

    def decide(self, skew):
        offset = skew - self.threshold
        if abs(offset) < self.window / 2:
            self.random_bits += 1
            return self.random.getrandbits(1)
        return int(offset < 0)

    def tracking(self, delay, period):
        # every WCK edge is compared with the next, so the skew wraps at half a period
        skew = np.mod(delay - period + period / 2, period) - period / 2
        return self.decide(skew)

    def acquisition(self, delay, period):
        if delay > ACQUISITION_RANGE * period:
            raise ValueError(f"master delay {delay / PS:.1f} ps is past the acquisition range of {ACQUISITION_RANGE} periods")
        return self.decide(delay - period)


@dataclass(frozen=True)
class Outputs:
    """The logic's outputs after a uclk edge, as the analog blocks see them in the update that follows."""
    m: int
    s: int
    band: int
    acq: int
    gates_off: int


class Loop:
    """The analog side of the loop around the logic, one update at a time.

    after_edge takes the outputs set at uclk edge n and returns the detector decision seen at edge n + 1.
    div8 takes acq and gates_off in cycle 4, so cycles 0 to 3 of update n still run in the mode set at edge
    n - 1. An acquisition update launches in cycle 1 and selects in cycle 2, a tracking update selects in
    cycle 6, and up keeps its value through an update with no select. latency 1 is the hardware: the
    decision comes from the code set at the edge before it. An acquisition decision takes the single
    launched edge's delay, the table plus launch_offset, and tracking the table alone.
    """

    def __init__(self, blocks, period, latency=1, seed=1, before=None):
        if latency < 1:
            raise ValueError("latency is at least one update")
        self.blocks = blocks
        self.period = period
        self.latency = latency
        self.detector = Detector(blocks.threshold, blocks.window, seed)
        self.history = [] if before is None else [before]
        self.up = 0

    def after_edge(self, outputs):
        self.history.append(outputs)
        early = self.history[-2] if len(self.history) > 1 else outputs
        late = outputs
        source = self.history[max(len(self.history) - self.latency, 0)]
        if early.acq and not early.gates_off:
            self.up = self.detector.acquisition(self.blocks.acquisition_delay(source.band, source.m), self.period)
        if not late.acq and not late.gates_off:
            self.up = self.detector.tracking(self.blocks.master_delay(source.band, source.m), self.period)
        return self.up

    def error(self, outputs):
        return self.blocks.master_delay(outputs.band, outputs.m) - self.period

    def strobe(self, outputs, edge):
        return self.blocks.strobe_delay(outputs.band, outputs.s, edge)


def tracking_response(blocks, band, start, period, updates, latency=1, seed=1):
    """Dm - T of every update of bang-bang tracking from a RESTORE start at code start in band."""
    if not 0 <= start < MASTER_CODES:
        raise ValueError(f"start code {start} is outside the line")
    outputs = Outputs(start, int(start / 4 + 0.5), band, 0, 0)
    loop = Loop(blocks, period, latency, seed, before=outputs)
    code = start
    errors = []
    for _ in range(updates):
        outputs = Outputs(code, int(code / 4 + 0.5), band, 0, 0)
        up = loop.after_edge(outputs)
        errors.append(loop.error(outputs))
        code = min(max(code + (1 if up else -1), 0), MASTER_CODES - 1)
    return np.array(errors)


def limit_cycle(errors, settle):
    """Peak to peak of Dm - T after the first settle updates."""
    tail = np.asarray(errors)[settle:]
    if tail.size < 2:
        raise ValueError("too few updates after settling")
    return float(tail.max() - tail.min())


def largest_strobe_step(rise, fall, codes):
    """Largest change of either strobe edge from one update to the next; fails if the code never moved."""
    codes = np.asarray(codes)
    if codes.size < 2 or np.all(codes == codes[0]):
        raise ValueError("the slave code never moved")
    steps = [np.abs(np.diff(np.asarray(edge, dtype=float))) for edge in (rise, fall)]
    return float(max(step.max() for step in steps))
