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
# Bit 0 is the transistor lane. The others draw their offsets, trace skews and
# the deskew line's own duty error from a fixed seed, so every run of a
# characterisation gives the same margins.

SEED               = 20160
BITS               = 16
TRACE_SKEW_PS      = 10.0    # uniform +-
LOCAL_DUTY_PS      = 2.0     # uniform +-, on top of the spine's high-time loss
TRIM_CODES         = np.arange(-63, 64)
RAMP_TEMPS_C       = np.arange(-40.0, 126.0, budget.RAMP_C_PER_MS * budget.RETRAIN_MS)


def population(c, seed=SEED):
    rng = np.random.default_rng(seed)
    spread = max(abs(c.residual_offset_mv["a"]), abs(c.residual_offset_mv["b"]), 0.5 * c.trim_lsb_mv)
    bits = []
    for index in range(BITS):
        if index == 0:
            skew, offsets, duty = 0.0, dict(c.residual_offset_mv), 0.0
        else:
            skew = rng.uniform(-TRACE_SKEW_PS, TRACE_SKEW_PS)
            offsets = {"a": rng.uniform(-spread, spread), "b": rng.uniform(-spread, spread)}
            duty = rng.uniform(-LOCAL_DUTY_PS, LOCAL_DUTY_PS)
        # eye centre after this bit's own deskew input edge
        centre = c.eye_phase_ps - (c.spine_delay_ps[index] - c.spine_delay_ps[0]) + skew
        # ck to ckb spacing of this bit: less high time lost is a later ckb
        spacing = c.dcd_spacing_ps + (c.spine_high_loss_ps[0] - c.spine_high_loss_ps[index]) - duty
        bits.append(SimpleNamespace(index=index, skew_ps=skew, offset_mv=offsets, duty_ps=duty,
                                    centre_ps=centre, spacing_ps=spacing))
    return bits


# ------------------------------------------------------------------------------
# Eye at a supply
# ------------------------------------------------------------------------------

def supply_scales(c, vdd_v):
    """Pulse and amplifier-output scale at vdd_v, and whether a table gave them."""
    table = c.eye_vs_supply
    if table is None:
        return 1.0, 1.0, False
    swing = np.interp(vdd_v, table.vdd_v, table.data_static_v) / np.interp(c.vdd_v, table.vdd_v, table.data_static_v)
    limit = np.interp(vdd_v, table.vdd_v, table.amp_limit_v) / np.interp(c.vdd_v, table.vdd_v, table.amp_limit_v)
    return swing, limit, True


def responses(c, vdd_v=None):
    """Eye, linear-stage crosstalk and amplifier at one static supply."""
    swing, limit, _ = supply_scales(c, c.vdd_v if vdd_v is None else vdd_v)
    amplifier = Amplifier.from_characterisation(c, out_scale=limit)
    spu = c.samples_per_ui
    victim = amplifier.linear(swing * pulse(c.data_step_v, spu))
    crosstalk = sum(pda.crosstalk_peak(amplifier.linear(swing * pulse(c.fext_step_v[side], spu)), spu)
                    for side in ("left", "right"))
    kicks = Kick(c).terms(c.sampling_ps).values()
    eye = pda.contours(victim, crosstalk, amplifier, spu, c.dt_ps, kicks=list(kicks))
    return SimpleNamespace(eye=eye, amplifier=amplifier, victim=victim, crosstalk_v=crosstalk)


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


def centre_code(passes, delays, present=None):
    """Code at the middle of a passing window of slicer A.

    A window that touches either end of the line is rejected, because its
    true middle may lie beyond the line, and so is a sliver narrower than
    half the widest window. The first training takes the window
    nearest the middle of the line, and a retrain the one nearest the
    present code. Returns (code, window).
    """
    last = passes.size - 1
    valid = [(first, end) for first, end in runs(passes) if first > 0 and end < last]
    if not valid:
        raise TrainingError("no passing window of the deskew line clears both ends")

    # A step back in the line at a carry can leave a sliver of one or two
    # passing codes beside a full window, so only windows at least half as
    # wide as the widest are candidates.
    widest = max(end - first for first, end in valid)
    valid = [(first, end) for first, end in valid if end - first >= 0.5 * widest]
    anchor = delays[last // 2] if present is None else delays[present]
    middle = [int(np.floor(0.5 * (first + end) + 0.5)) for first, end in valid]
    choice = int(np.argmin([abs(delays[code] - anchor) for code in middle]))
    return middle[choice], valid[choice]


def dcd_code(offsets_b, window_b):
    """dcd code that puts slicer B nearest the middle of its own window."""
    target = 0.0 if window_b is None else 0.5 * (window_b[0] + window_b[1])
    return int(np.argmin(np.abs(offsets_b - target)))


def local_step(table, code):
    """Largest step from a code to either neighbour."""
    steps = [abs(table[code + side] - table[code]) for side in (-1, 1) if 0 <= code + side < len(table)]
    return max(steps)


# ------------------------------------------------------------------------------
# One bit at one state
# ------------------------------------------------------------------------------

class Slice:
    """Training and margins of one bit at one eye and clock drift.

    The ck to ckb spacing is taken from the dcd sweep at its one measured
    deskew code and is used unchanged at every other code.
    """

    def __init__(self, c, bit, eye, shift_ps=0.0):
        self.c = c
        self.bit = bit
        self.eye = eye
        self.ui = c.ui_ps
        self.band_mv = {side: budget.band_mv(bit.offset_mv[side], c.sensitivity_mv) for side in "ab"}
        self.window = {side: eye.window(self.band_mv[side] * 1e-3) for side in "ab"}
        self.move(shift_ps)

    def move(self, shift_ps):
        """Clock path later than the data by shift_ps moves the eye earlier."""
        self.centre_ps = self.bit.centre_ps - shift_ps

    def offset_a(self, codes):
        return fold(self.c.deskew_delay_ps[codes] + self.c.sampling_ps["a"] - self.centre_ps, self.ui)

    def offset_b(self, code, dcd=None):
        spacing = self.bit.spacing_ps if dcd is None else self.bit.spacing_ps[dcd]
        return fold(self.c.deskew_delay_ps[code] + spacing + self.c.sampling_ps["b"] - self.centre_ps, self.ui)

    def train(self, present=None):
        codes = np.arange(self.c.deskew_delay_ps.size)
        passes = passing(self.offset_a(codes), self.window["a"])
        code, _ = centre_code(passes, self.c.deskew_delay_ps, present)
        return code, dcd_code(self.offset_b(code), self.window["b"])

    def margins(self, code, dcd, drift_ps_per_c, clock_shift):
        """Estimated (left, right) margins of both slicers, ps."""
        losses = budget.timing_items(self.c.aperture_ps, local_step(self.c.deskew_delay_ps, code),
                                     local_step(self.bit.spacing_ps, dcd), drift_ps_per_c, clock_shift)
        left_a, right_a = budget.margins_ps(float(self.offset_a(code)), self.window["a"], losses.total_a)
        left_b, right_b = budget.margins_ps(float(self.offset_b(code, dcd)), self.window["b"], losses.total_b)
        return min(left_a, left_b), min(right_a, right_b), losses


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def skew_at(c, temp_c=None, vdd_v=None):
    """Clock-minus-data skew against the corner's own temperature and supply."""
    shift = 0.0
    if temp_c is not None:
        shift += np.interp(temp_c, c.skew_temp_c, c.skew_temp_ps) - np.interp(c.temp_c, c.skew_temp_c, c.skew_temp_ps)
    if vdd_v is not None:
        shift += np.interp(vdd_v, c.skew_supply_vdd_v, c.skew_supply_ps) - np.interp(c.vdd_v, c.skew_supply_vdd_v,
                                                                                       c.skew_supply_ps)
    return float(shift)


def drift_slope(c):
    return float(np.max(np.abs(np.diff(c.skew_temp_ps) / np.diff(c.skew_temp_c))))


def ramp(c, bit, eye, vdd_v, drift, clock_shift):
    """Temperature ramp with a retrain at every step; codes, moves and the
    worst margins. A move of the code by about one UI slips the bit's
    deserialiser by one bit."""
    state = Slice(c, bit, eye, skew_at(c, RAMP_TEMPS_C[0], vdd_v))
    code, dcd = state.train()
    trace, moves, left, right = [], 0, np.inf, np.inf
    for temp in RAMP_TEMPS_C:
        state.move(skew_at(c, temp, vdd_v))
        new_code, dcd = state.train(present=code)
        if abs(c.deskew_delay_ps[new_code] - c.deskew_delay_ps[code]) > 0.5 * c.ui_ps:
            moves += 1
        code = new_code
        margin_left, margin_right, _ = state.margins(code, dcd, drift, clock_shift)
        left, right = min(left, margin_left), min(right, margin_right)
        trace.append(code)
    return SimpleNamespace(codes=np.array(trace), moves=moves, left=left, right=right)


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


def evaluate(c, bits=None):
    """Every case of the link; returns the figures and the traces to plot.

    A bit whose training finds no window is counted in failures and given a
    margin of minus half a UI, so the figures still print.
    """
    bits = population(c) if bits is None else bits
    drift = drift_slope(c)
    shift = clock_shift_ps(c)
    supplies = c.skew_supply_vdd_v
    eyes = {float(vdd): responses(c, vdd).eye for vdd in supplies}
    nominal = responses(c)
    failed = -0.5 * c.ui_ps

    result = SimpleNamespace(bits=bits, eye=nominal.eye, clock_shift_ps=shift, drift_ps_per_c=drift,
                             left=np.inf, right=np.inf, step_left=np.inf, step_right=np.inf,
                             moves=0, failures=0, ramps={}, codes={},
                             eye_from_table=supply_scales(c, supplies[0])[2])

    def take(left, right, step=False):
        if step:
            result.step_left, result.step_right = min(result.step_left, left), min(result.step_right, right)
        else:
            result.left, result.right = min(result.left, left), min(result.right, right)

    for bit in bits:
        # trained at the corner temperature and supply
        state = Slice(c, bit, nominal.eye)
        try:
            code, dcd = state.train()
        except TrainingError:
            result.failures += 1
            take(failed, failed)
            take(failed, failed, step=True)
            continue
        result.codes[bit.index] = (code, dcd, state)
        take(*state.margins(code, dcd, drift, shift)[:2])

        # static supplies, each with a ramp under retraining
        for vdd in supplies:
            try:
                trace = ramp(c, bit, eyes[float(vdd)], vdd, drift, shift)
            except TrainingError:
                result.failures += 1
                take(failed, failed)
                continue
            result.ramps[(bit.index, float(vdd))] = trace
            result.moves += trace.moves
            take(trace.left, trace.right)

        # supply steps between retrains
        for trained in supplies:
            state = Slice(c, bit, eyes[float(trained)], skew_at(c, vdd_v=trained))
            try:
                code, dcd = state.train()
            except TrainingError:
                result.failures += 1
                take(failed, failed, step=True)
                continue
            for stepped in supplies:
                if stepped != trained:
                    after = Slice(c, bit, eyes[float(stepped)], skew_at(c, vdd_v=stepped))
                    take(*after.margins(code, dcd, drift, shift)[:2], step=True)
    return result
