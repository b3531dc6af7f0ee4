import math
from dataclasses import dataclass

BITS = 6
MIXED_BITS = 3  # bits 0 to 2 and the round unit share one row of the bank
MID_CODE = 32
TOP_CODE = 2**BITS - 1

# sar_cal's parameters (rtl/sar_cal.sv) and the calibration clock
N_START = 16
N_SETTLE = 8
CLOCK_NS = 10.0


class ModelError(ValueError):
    pass


def _positive(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise ModelError(f"{name} must be a positive number, got {value!r}")


def _finite(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value)):
        raise ModelError(f"{name} must be a finite number, got {value!r}")


def bit_set(code, bit):
    return (code >> bit) & 1


# TANKS

@dataclass(frozen=True)
class Resonance:
    f_i_ghz: float
    f_q_ghz: float

    def __post_init__(self):
        _positive("f_i_ghz", self.f_i_ghz)
        _positive("f_q_ghz", self.f_q_ghz)

    @property
    def detune(self):
        """Relative resonance difference d = (f_I - f_Q) / f, which is negative when tank I carries more C."""
        return 2.0 * (self.f_i_ghz - self.f_q_ghz) / (self.f_i_ghz + self.f_q_ghz)


@dataclass(frozen=True)
class Tanks:
    """Small-signal resonances with the bias current at 1 uA, so the cores have no gain: code 0,
    bits 3 to 5 alone, and the bank's mixed row (code 7 with round high).

    Each tank's capacitance goes as 1/f^2 with its coil, and the bank's units add as capacitors, so a
    code's resonance follows from these readings without a straight-line fit. Bits 0 to 2 and the
    round unit share one row of the bank and are read together, and the row's change is split by
    unit count: 7 units more on tank I, and on tank Q 7 units less (its bank takes the inverse code)
    and the round unit more, since bank I ties the round unit off."""

    base: Resonance
    bits: tuple  # bits 3, 4 and 5
    mixed: Resonance

    def __post_init__(self):
        if len(self.bits) != BITS - MIXED_BITS or not all(isinstance(bit, Resonance) for bit in self.bits):
            raise ModelError(f"the tanks need {BITS - MIXED_BITS} single-bit resonances, got {len(self.bits)}")

    def resonance(self, code, round_on=False):
        if not 0 <= code <= TOP_CODE:
            raise ModelError(f"code {code} is outside 0 to {TOP_CODE}")

        def tank(frequency, code_sense, round_units):
            base = 1.0 / frequency(self.base) ** 2
            row_units = code_sense * (2**MIXED_BITS - 1) + round_units
            unit = (1.0 / frequency(self.mixed) ** 2 - base) / row_units
            load = base + unit * (code_sense * (code & (2**MIXED_BITS - 1)) + round_on * round_units)
            for bit in range(MIXED_BITS, BITS):
                load += bit_set(code, bit) * (1.0 / frequency(self.bits[bit - MIXED_BITS]) ** 2 - base)
            if load <= 0:
                raise ModelError("the bank's units take more capacitance than the tank has")
            return load**-0.5

        # bank I takes the code; bank Q takes its inverse and the round unit
        return Resonance(tank(lambda r: r.f_i_ghz, 1, 0), tank(lambda r: r.f_q_ghz, -1, 1))

    def detune(self, code, round_on=False):
        return self.resonance(code, round_on).detune


# CORE

@dataclass(frozen=True)
class CoreRun:
    """One core transient at code 32 with a bench capacitor on one tank."""

    detune: float  # d of the same state from the small-signal run
    tank_err_deg: float
    out_err_deg: float  # the pins' zero crossings
    unseen_deg: float  # the pins' crossings against their own fundamentals, Q less I

    def __post_init__(self):
        for name in ("detune", "tank_err_deg", "out_err_deg", "unseen_deg"):
            _finite(name, getattr(self, name))


@dataclass(frozen=True)
class Line:
    """A figure that moves in proportion to the tanks' detune, value = slope d + offset."""

    slope_deg: float
    offset_deg: float

    @classmethod
    def through(cls, first_detune, first_deg, second_detune, second_deg):
        slope = (first_deg - second_deg) / (first_detune - second_detune)
        return cls(slope, first_deg - slope * first_detune)

    def at(self, detune):
        return self.slope_deg * detune + self.offset_deg


@dataclass(frozen=True)
class Core:
    """Phase error at the tanks, phi = K d + phi0, and at the output pins.

    K holds the coupled tanks' balance, Q_L d = m^2 eps (eps in radians), with the large-signal
    coupling ratio m at this corner. It comes from two core transients whose detune differs by a
    bench capacitor, never from a code step. The buffers' skew moves with the detune too, since
    their delay follows the I and Q amplitudes, so the pins get a line of their own, and so does
    the shift of the pins' crossings against their fundamentals, which the detector cannot see."""

    tanks: Line
    pins: Line
    unseen: Line

    @classmethod
    def from_runs(cls, detuned_i, detuned_q):
        if detuned_i.detune >= detuned_q.detune:
            raise ModelError(f"the bench capacitor on tank I must lower d: {detuned_i.detune:g} against {detuned_q.detune:g} on Q")

        def line(figure):
            return Line.through(detuned_i.detune, getattr(detuned_i, figure), detuned_q.detune, getattr(detuned_q, figure))

        core = cls(tanks=line("tank_err_deg"), pins=line("out_err_deg"), unseen=line("unseen_deg"))
        if core.tanks.slope_deg <= 0 or core.pins.slope_deg <= 0:
            raise ModelError(f"K is {core.tanks.slope_deg:g} degrees at the tanks and {core.pins.slope_deg:g} at the pins: "
                             "more capacitance on tank I must lower the phase error")
        return core

    def coupling_ratio(self, loaded_q):
        _positive("loaded_q", loaded_q)
        return math.sqrt(loaded_q / math.radians(self.tanks.slope_deg))


# DETECTOR AND COMPARATOR

@dataclass(frozen=True)
class Detector:
    gain_mv_deg: float
    offset_mv: float  # det_p - det_n with the pins in quadrature

    def __post_init__(self):
        _positive("gain_mv_deg", self.gain_mv_deg)
        _finite("offset_mv", self.offset_mv)

    def output_mv(self, seen_error_deg):
        return self.gain_mv_deg * seen_error_deg + self.offset_mv


@dataclass(frozen=True)
class Comparator:
    trip_mv: float  # comp is high while det_p - det_n is below this

    def __post_init__(self):
        _finite("trip_mv", self.trip_mv)


# THE WHOLE PATH

@dataclass(frozen=True)
class Model:
    tanks: Tanks
    core: Core
    detector: Detector
    comparator: Comparator

    def tank_error_deg(self, code, round_on=False):
        return self.core.tanks.at(self.tanks.detune(code, round_on))

    def pin_error_deg(self, code, round_on=False):
        return self.core.pins.at(self.tanks.detune(code, round_on))

    def seen_error_deg(self, code, round_on=False):
        """The detector mixes the pins' fundamentals, so the crossings' own shift is not seen."""
        detune = self.tanks.detune(code, round_on)
        return self.core.pins.at(detune) - self.core.unseen.at(detune)

    def comp_high(self, code):
        # round is high through the whole search
        return self.detector.output_mv(self.seen_error_deg(code, round_on=True)) < self.comparator.trip_mv

    def slope_deg(self, low=24, high=40):
        return (self.pin_error_deg(high) - self.pin_error_deg(low)) / (high - low)


# SEARCH

@dataclass(frozen=True)
class Calibration:
    code: int
    done: bool
    attempts: int
    clocks: int  # from en to done, or to the halt

    @property
    def time_us(self):
        return self.clocks * CLOCK_NS * 1e-3


def search(comp_high):
    """sar_cal's search: each bit from the top is set, kept while comp is low, and a result of 0 or
    63 is searched once more, then left with done low."""
    clocks = 2  # enable synchroniser
    for attempt in (1, 2):
        clocks += N_START - 2 if attempt == 1 else N_START
        code, trial = MID_CODE, MID_CODE
        while True:
            clocks += N_SETTLE + 2  # settle, strobe, read
            result = code & ~trial if comp_high(code) else code
            if trial == 1:
                break
            trial >>= 1
            code = result | trial
        if result not in (0, TOP_CODE):
            return Calibration(result, True, attempt, clocks)
    return Calibration(result, False, 2, clocks)


@dataclass(frozen=True)
class Outcome:
    calibration: Calibration
    err_before_deg: float  # signed, at mid code
    err_after_deg: float  # signed, at the search's code with round low

    @property
    def err_before_abs_deg(self):
        return abs(self.err_before_deg)

    @property
    def err_after_abs_deg(self):
        return abs(self.err_after_deg)


def calibrate(model):
    calibration = search(model.comp_high)
    return Outcome(calibration, model.pin_error_deg(MID_CODE), model.pin_error_deg(calibration.code))
