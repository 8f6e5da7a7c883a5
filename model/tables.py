# ==============================================================================
# tables.py                  Per-bit response tables for the logic bench
# ==============================================================================

from pathlib import Path

import numpy as np

from model import budget
from model.training import TRIM_CODES, error_probability, ones_share


def write_tables(directory, c, result):
    """Errors against deskew code and ones against trim code, every bit.

    Error columns are estimated probabilities of one decision going wrong on
    the worst pattern, with the assumed noise and jitter, at the trained dcd.
    """
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    codes = np.arange(c.deskew_delay_ps.size)
    summary = ["# bit  deskew_code  dcd_code  trace_skew_ps  offset_a_mv  offset_b_mv  duty_ps"]

    for bit in result.bits:
        if bit.index not in result.codes:
            continue
        code, dcd, state = result.codes[bit.index]
        error_a = error_probability(state, state.offset_a(codes), bit.offset_mv["a"])
        error_b = error_probability(state, state.offset_b(codes, dcd), bit.offset_mv["b"])
        rows = np.column_stack([codes, c.deskew_delay_ps, error_a, error_b])
        header = (f"bit {bit.index}, dcd {dcd}, estimate with {budget.NOISE_RMS_MV:g} mV rms noise and "
                  f"{budget.JITTER_RMS_PS:g} ps rms jitter\ncode  delay_ps  error_a  error_b")
        np.savetxt(directory / f"deskew_bit{bit.index:02d}.txt", rows, fmt=["%4d", "%9.3f", "%10.3e", "%10.3e"],
                   header=header)

        ones_a = ones_share(c, bit.offset_mv["a"], c.trim_code_a)
        ones_b = ones_share(c, bit.offset_mv["b"], c.trim_code_b)
        header = (f"bit {bit.index}, cal_en high, threshold rising {c.trim_lsb_mv:g} mV a code\n"
                  "code  ones_a  ones_b")
        np.savetxt(directory / f"trim_bit{bit.index:02d}.txt", np.column_stack([TRIM_CODES, ones_a, ones_b]),
                   fmt=["%4d", "%8.5f", "%8.5f"], header=header)

        summary.append(f"{bit.index:5d}  {code:11d}  {dcd:8d}  {bit.skew_ps:13.2f}  {bit.offset_mv['a']:11.2f}"
                       f"  {bit.offset_mv['b']:11.2f}  {bit.duty_ps:7.2f}")
    (directory / "codes.txt").write_text("\n".join(summary) + "\n")
