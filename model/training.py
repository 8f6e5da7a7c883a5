# ==============================================================================
# training.py                Deskew, dcd and trim training over the cases
# ==============================================================================

from types import SimpleNamespace

import numpy as np
from scipy.special import erfc

from model import budget, pda
from model.kick import Kick
from model.response import Amplifier, pulse


class TrainingError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Bits 1 to 15
# ------------------------------------------------------------------------------
# Bit 0 is the transistor lane. The others draw their trace skews, the
# deskew line's own duty error and the signs of their residual offsets from a
# fixed seed, so every run of a characterisation gives the same margins. Their
# residual offsets sit at the bound of the specification's slicer offset row,
# so the margins hold for a die whose slicers all just meet it.

SEED               = 20160
BITS               = 16
TRACE_SKEW_PS      = 10.0    # uniform +-
LOCAL_DUTY_PS      = 2.0     # uniform +-, on top of the spine's high-time loss
RESIDUAL_BOUND_MV  = 12.0
TRIM_CODES         = np.arange(-63, 64)
RAMP_COLD_C        = -40.0
RAMP_HOT_C         = 125.0
RAMP_STEP_C        = budget.RAMP_C_PER_MS * budget.RETRAIN_SPACING_MS
MIN_WIDTH_CODES    = 8
GUARD_CODES        = 8


def ramp_temperatures(step_c, start="cold"):
    """Temperatures from one end of the range to the other at step_c, the
    far end included even when the last step is shorter."""
    if not step_c > 0:
        raise TrainingError("the ramp step must be positive")
    if start not in ("cold", "hot"):
        raise TrainingError(f"a ramp starts cold or hot, not '{start}'")
    temps = list(np.arange(RAMP_COLD_C, RAMP_HOT_C, step_c))
    if RAMP_HOT_C - temps[-1] < 1e-6:
        temps.pop()
    temps.append(RAMP_HOT_C)
    if start == "hot":
        temps = [RAMP_HOT_C - (temp - RAMP_COLD_C) for temp in temps]
    return np.array(temps)


def population(c, seed=SEED):
    rng = np.random.default_rng(seed)
    bits = []
    for index in range(BITS):
        if index == 0:
            skew, offsets, duty = 0.0, dict(c.residual_offset_mv), 0.0
        else:
            skew = rng.uniform(-TRACE_SKEW_PS, TRACE_SKEW_PS)
            offsets = {side: RESIDUAL_BOUND_MV * rng.choice([-1.0, 1.0]) for side in "ab"}
            duty = rng.uniform(-LOCAL_DUTY_PS, LOCAL_DUTY_PS)
        bits.append(SimpleNamespace(index=index, skew_ps=skew, offset_mv=offsets, duty_ps=duty))
    return bits


# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

def amplifier(c, condition):
    return Amplifier(condition.amp_freq_hz, condition.amp_gain, condition.amp_in_v, condition.amp_out_v, c.dt_ps)


def responses(c, condition=None):
    """Eye, linear-stage crosstalk and amplifier at one condition.

    The channel and the pads are passive and do not move with supply or
    temperature, so the crosstalk steps are the nominal ones at every
    condition; the amplifier after them is the condition's own.
    """
    condition = c.conditions[0] if condition is None else condition
    stage = amplifier(c, condition)
    spu = c.samples_per_ui
    victim = stage.linear(pulse(condition.data_step_v, spu))
    crosstalk = sum(pda.crosstalk_peak(stage.linear(pulse(c.fext_step_v[side], spu)), spu)
                    for side in ("left", "right"))
    kicks = Kick(c).terms(condition.sampling_ps).values()
    eye = pda.contours(victim, crosstalk, stage, spu, c.dt_ps, kicks=list(kicks))
    return SimpleNamespace(eye=eye, amplifier=stage, victim=victim, crosstalk_v=crosstalk)


def eye_phase(c, condition):
    """Eye centre after the deskew input's rising edge at a condition.

    The eye moves against the deskew input by the change of the data path
    (pads to slicer input) less the change of the clock path (pads to the
    deskew input), both against the nominal run. The transmitters of the data
    and clock lanes are alike, so their own drift cancels.
    """
    return (c.eye_phase_ps + (condition.data_path_ps - c.data_path_ps)
            - (condition.clock_root_ps - c.conditions[0].clock_root_ps))


def blend(first, second, share):
    """Condition between two simulated ones, share of the way to the second."""
    def mix(a, b):
        return (1.0 - share) * a + share * b

    result = SimpleNamespace(tag=f"{first.tag}-{second.tag}", vdd_v=mix(first.vdd_v, second.vdd_v),
                             temp_c=mix(first.temp_c, second.temp_c))
    size = min(first.data_step_v.size, second.data_step_v.size)
    result.data_step_v = mix(first.data_step_v[:size], second.data_step_v[:size])
    result.data_static_v = mix(first.data_static_v, second.data_static_v)
    result.amp_in_v = first.amp_in_v
    result.amp_out_v = mix(first.amp_out_v, np.interp(first.amp_in_v, second.amp_in_v, second.amp_out_v))
    result.amp_freq_hz = first.amp_freq_hz
    other = (np.interp(first.amp_freq_hz, second.amp_freq_hz, second.amp_gain.real)
             + 1j * np.interp(first.amp_freq_hz, second.amp_freq_hz, second.amp_gain.imag))
    result.amp_gain = mix(first.amp_gain, other)
    result.sampling_ps = {side: mix(first.sampling_ps[side], second.sampling_ps[side]) for side in "ab"}
    for name in ("clock_root_ps", "data_path_ps", "deskew_delay_ps", "dcd_spacing_ps", "spine_delay_ps",
                 "spine_high_loss_ps"):
        setattr(result, name, mix(getattr(first, name), getattr(second, name)))
    return result


def at_temperature(ends, temp_c):
    """Condition at temp_c, linear between the simulated temperatures."""
    temps = [each.temp_c for each in ends]
    if temp_c <= temps[0]:
        return ends[0]
    if temp_c >= temps[-1]:
        return ends[-1]
    upper = int(np.searchsorted(temps, temp_c, side="right"))
    first, second = ends[upper - 1], ends[upper]
    return blend(first, second, (temp_c - first.temp_c) / (second.temp_c - first.temp_c))


def ramp_conditions(c):
    """Simulated conditions at the corner's supply, by temperature."""
    ends = [each for each in c.conditions if abs(each.vdd_v - c.vdd_v) < 1e-6]
    return sorted(ends, key=lambda each: each.temp_c)


def clock_shift_ps(c):
    spu = c.samples_per_ui
    crosstalk = sum(pda.crosstalk_peak(pulse(c.fext_step_v[side], spu), spu) for side in ("left", "right"))
    return pda.clock_crosstalk_shift_ps(crosstalk, pda.clock_slope_v_per_ps(c.clock_wave_v, c.dt_ps))


# ------------------------------------------------------------------------------
# Code search
# ------------------------------------------------------------------------------

def fold(value, ui):
    return (np.asarray(value, dtype=float) + 0.5 * ui) % ui - 0.5 * ui


def passing(position_ps, window_ps):
    """Codes whose sampling instant lies in the open window at the band."""
    if window_ps is None:
        return np.zeros(np.shape(position_ps), dtype=bool)
    return (position_ps >= window_ps[0]) & (position_ps <= window_ps[1])


def runs(passes):
    """(first, last) of every run of passing codes."""
    edges = np.diff(np.concatenate([[0], passes.astype(int), [0]]))
    return list(zip(np.flatnonzero(edges == 1), np.flatnonzero(edges == -1) - 1))


def valid_windows(passes):
    """Runs of passing codes that may be trained on.

    A run that touches either end of the line is rejected, because its true
    middle may lie beyond the line. A step back in the line at a carry can
    leave a sliver of one or two passing codes beside a full window, so a run
    must also be at least MIN_WIDTH_CODES and half the widest run wide.
    """
    last = passes.size - 1
    inside = [(first, end) for first, end in runs(passes) if first > 0 and end < last]
    if not inside:
        return []
    least = max(MIN_WIDTH_CODES, 0.5 * max(end - first + 1 for first, end in inside))
    return [(first, end) for first, end in inside if end - first + 1 >= least]


def guarded(window, last):
    """Both edges more than GUARD_CODES from the ends of the line."""
    return window[0] > GUARD_CODES and window[1] < last - GUARD_CODES


def middle_code(window):
    return int(np.floor(0.5 * (window[0] + window[1]) + 0.5))


def nearest_window(windows, delays, target_ps, last):
    """Window whose middle is nearest target_ps, guarded ones first."""
    candidates = [each for each in windows if guarded(each, last)] or windows
    return min(candidates, key=lambda each: abs(delays[middle_code(each)] - target_ps))


def centre_code(passes, delays, ui_ps, present=None):
    """Code at the middle of a passing window of slicer A, and the window.

    The first training takes the valid window nearest the middle of the
    line. A retrain keeps the run at or nearest the present code while it is
    valid and guarded. Otherwise it moves once, to the valid window nearest
    one UI of delay from the present code towards the middle of the line, so
    a window that drifts towards an end is left before it is lost.
    """
    last = passes.size - 1
    valid = valid_windows(passes)
    if not valid:
        raise TrainingError("no passing window of the deskew line clears both ends")
    # The logic knows codes only, so the first training measures the
    # distance from the middle of the line in codes, the lower window on a tie.
    if present is None:
        candidates = [each for each in valid if guarded(each, last)] or valid
        window = min(candidates, key=lambda each: abs(middle_code(each) - last // 2))
        return middle_code(window), window

    # present run
    every = runs(passes)
    if every:
        held = min(every, key=lambda each: max(each[0] - present, present - each[1], 0))
        if held in valid and guarded(held, last):
            return middle_code(held), held

    # one move towards the middle
    towards = 1.0 if present < last // 2 else -1.0
    window = nearest_window(valid, delays, delays[present] + towards * ui_ps, last)
    return middle_code(window), window


def dcd_code(offsets_b, window_b):
    """dcd code that puts slicer B nearest the middle of its own window."""
    target = 0.0 if window_b is None else 0.5 * (window_b[0] + window_b[1])
    return int(np.argmin(np.abs(offsets_b - target)))


def local_step(table, code):
    """Largest step from a code to either neighbour."""
    steps = [abs(table[code + side] - table[code]) for side in (-1, 1) if 0 <= code + side < len(table)]
    return max(steps)


# ------------------------------------------------------------------------------
# One bit at one condition
# ------------------------------------------------------------------------------

class Slice:
    """Training and margins of one bit at one condition.

    The condition gives the eye, the deskew and dcd tables, the sampling
    instants and the spine. The ck to ckb spacing is taken from the dcd table
    at its one deskew code and is used unchanged at every other code.
    """

    def __init__(self, c, bit, condition=None, eye=None):
        self.c = c
        self.bit = bit
        self.condition = c.conditions[0] if condition is None else condition
        self.eye = responses(c, self.condition).eye if eye is None else eye
        self.ui = c.ui_ps
        self.deskew = self.condition.deskew_delay_ps
        spine = self.condition.spine_delay_ps
        loss = self.condition.spine_high_loss_ps
        self.centre_ps = eye_phase(c, self.condition) - (spine[bit.index] - spine[0]) + bit.skew_ps
        self.spacing_ps = self.condition.dcd_spacing_ps + (loss[0] - loss[bit.index]) - bit.duty_ps
        self.band_mv = {side: budget.band_mv(bit.offset_mv[side], c.sensitivity_mv) for side in "ab"}
        self.window = {side: self.eye.window(self.band_mv[side] * 1e-3) for side in "ab"}

    def offset_a(self, codes):
        return fold(self.deskew[codes] + self.condition.sampling_ps["a"] - self.centre_ps, self.ui)

    def offset_b(self, code, dcd=None):
        spacing = self.spacing_ps if dcd is None else self.spacing_ps[dcd]
        return fold(self.deskew[code] + spacing + self.condition.sampling_ps["b"] - self.centre_ps, self.ui)

    def train(self, present=None):
        codes = np.arange(self.deskew.size)
        passes = passing(self.offset_a(codes), self.window["a"])
        code, _ = centre_code(passes, self.deskew, self.ui, present)
        return code, dcd_code(self.offset_b(code), self.window["b"])

    def margins(self, code, dcd, drift_ps_per_c, clock_shift):
        """Estimated (left, right) margins of both slicers, ps."""
        aperture = self.c.aperture_ps or {"a": 0.0, "b": 0.0}
        losses = budget.timing_items(aperture["a"], aperture["b"], local_step(self.deskew, code),
                                     local_step(self.spacing_ps, dcd), drift_ps_per_c, clock_shift)
        left_a, right_a = budget.margins_ps(float(self.offset_a(code)), self.window["a"], losses.total_a)
        left_b, right_b = budget.margins_ps(float(self.offset_b(code, dcd)), self.window["b"], losses.total_b)
        return min(left_a, left_b), min(right_a, right_b), losses


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def ramp(c, bit, states, clock_shift, start="cold"):
    """Temperature ramp from one end of the range with a retrain at every
    step, each judged one step later at the next temperature. states maps
    each ramp temperature to a function that gives the bit's Slice there.
    Returns the codes, the one-UI moves, the worst margins and the largest
    move of either slicer's sampling point over one step at a fixed code. A
    move of the code by about one UI slips the bit's deserialiser by one bit."""
    temps = ramp_temperatures(RAMP_STEP_C, start)
    state = states(temps[0])
    code, dcd = state.train()
    trace, moves, left, right, drift = [], 0, np.inf, np.inf, 0.0
    for temp, later in zip(temps[:-1], temps[1:]):
        state = states(temp)
        new_code, dcd = state.train(present=code)
        if abs(state.deskew[new_code] - state.deskew[code]) > 0.5 * c.ui_ps:
            moves += 1
        code = new_code
        judged = states(later)
        margin_left, margin_right, _ = judged.margins(code, dcd, 0.0, clock_shift)
        left, right = min(left, margin_left), min(right, margin_right)
        moved = max(abs(float(fold(judged.offset_a(code) - state.offset_a(code), c.ui_ps))),
                    abs(float(fold(judged.offset_b(code, dcd) - state.offset_b(code, dcd), c.ui_ps))))
        drift = max(drift, moved / abs(later - temp))
        trace.append(code)
    return SimpleNamespace(codes=np.array(trace), moves=moves, left=left, right=right, drift_ps_per_c=drift)


def ramp_states(c, bit, cache=None):
    """Function of temperature that gives the bit's Slice on the ramp. The
    conditions and eyes go in cache, which bits may share."""
    cache = {} if cache is None else cache
    ends = ramp_conditions(c)

    def state(temp):
        if temp not in cache:
            condition = at_temperature(ends, temp)
            cache[temp] = (condition, responses(c, condition).eye)
        condition, eye = cache[temp]
        return Slice(c, bit, condition, eye)
    return state


def error_probability(state, offsets_ps, offset_mv):
    """Estimated error probability of one slicer decision of the worst
    pattern at each sampling offset, with the assumed noise and jitter."""
    jitter = np.linspace(-4.0, 4.0, 33)
    weights = np.exp(-0.5 * jitter ** 2)
    weights /= weights.sum()
    times = np.asarray(offsets_ps, dtype=float)[:, None] + jitter[None, :] * budget.JITTER_RMS_PS
    eye = state.eye
    top = np.interp(eye.centre_ps + times, eye.time_ps, eye.top) * 1e3
    bottom = np.interp(eye.centre_ps + times, eye.time_ps, eye.bottom) * 1e3
    sensitivity = state.c.sensitivity_mv
    scale = budget.NOISE_RMS_MV * np.sqrt(2.0)
    miss_one = 0.5 * erfc((top - offset_mv - sensitivity) / scale)
    miss_zero = 0.5 * erfc((offset_mv - bottom - sensitivity) / scale)
    return (0.5 * (miss_one + miss_zero) * weights).sum(axis=1)


def ones_share(c, offset_mv, found_code):
    """Share of ones against trim code with cal_en: the threshold rises with
    the code, one LSB a code, and sits at offset_mv at the found code."""
    threshold = offset_mv + (TRIM_CODES - found_code) * c.trim_lsb_mv
    return 0.5 * erfc(threshold / (budget.NOISE_RMS_MV * np.sqrt(2.0)))


def case_name(condition, kind):
    if kind == "supply":
        return "vdd" + f"{condition.vdd_v:.3f}".replace(".", "p")
    return "temp_" + f"{condition.temp_c:g}".replace("-", "m")


def train_nominal(c, bit, eye=None):
    state = Slice(c, bit, eye=eye)
    code, dcd = state.train()
    return code, dcd, state


def evaluate(c, bits=None):
    """Every case of the link; returns the figures and the traces to plot.

    The cases are each static supply point at the corner's temperature and
    each end of the temperature range at the corner's supply, every one
    trained and judged on its own simulated condition, and the temperature
    ramps at the corner's supply from either end, trained at each
    temperature and judged one retrain spacing later. The supply step
    (stretch) trains at one supply point and judges at the next one up or
    down. A bit whose training finds no window is counted in failures and
    given a margin of minus half a UI, so the figures still print.
    """
    bits = population(c) if bits is None else bits
    shift = clock_shift_ps(c)
    failed = -0.5 * c.ui_ps
    eyes = {id(each): responses(c, each).eye for each in c.conditions}
    ramp_eyes = {}

    statics = [(case_name(each, "supply"), each) for each in c.supply_conditions]
    statics += [(case_name(each, "temp"), each) for each in c.temp_conditions]
    cases = {name: [np.inf, np.inf] for name, _ in statics}
    cases["ramp"] = [np.inf, np.inf]
    result = SimpleNamespace(bits=bits, eye=eyes[id(c.conditions[0])], clock_shift_ps=shift, drift_ps_per_c=0.0,
                             step_left=np.inf, step_right=np.inf, moves=0, failures=0, ramps={}, codes={},
                             cases=cases)

    def take(name, left, right):
        cases[name][0] = min(cases[name][0], left)
        cases[name][1] = min(cases[name][1], right)

    def take_step(left, right):
        result.step_left, result.step_right = min(result.step_left, left), min(result.step_right, right)

    for bit in bits:
        # nominal training, whose codes the lane and the tables use
        try:
            result.codes[bit.index] = train_nominal(c, bit, eyes[id(c.conditions[0])])
        except TrainingError:
            result.failures += 1

        # temperature ramps at the corner's supply, rising and falling
        drift = 0.0
        for start in ("cold", "hot"):
            try:
                trace = ramp(c, bit, ramp_states(c, bit, ramp_eyes), shift, start)
            except TrainingError:
                result.failures += 1
                take("ramp", failed, failed)
                continue
            if start == "cold":
                result.ramps[bit.index] = trace
            result.moves += trace.moves
            take("ramp", trace.left, trace.right)
            drift = max(drift, trace.drift_ps_per_c)
        result.drift_ps_per_c = max(result.drift_ps_per_c, drift)

        # static conditions, with the ramp's drift between retrains
        trained = {}
        for name, condition in statics:
            state = Slice(c, bit, condition, eyes[id(condition)])
            try:
                code, dcd = state.train()
            except TrainingError:
                result.failures += 1
                take(name, failed, failed)
                continue
            trained[id(condition)] = (code, dcd)
            take(name, *state.margins(code, dcd, drift, shift)[:2])

        # supply steps of 5 % between retrains
        supplies = c.supply_conditions
        for index, condition in enumerate(supplies):
            if id(condition) not in trained:
                take_step(failed, failed)
                continue
            code, dcd = trained[id(condition)]
            for other in (index - 1, index + 1):
                if 0 <= other < len(supplies):
                    after = Slice(c, bit, supplies[other], eyes[id(supplies[other])])
                    take_step(*after.margins(code, dcd, drift, shift)[:2])

    result.left = min(left for left, _ in cases.values())
    result.right = min(right for _, right in cases.values())
    return result
