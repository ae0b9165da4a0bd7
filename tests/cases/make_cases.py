"""Write the synthetic wrdata files of tests/cases/ (run from the repository root:
`python3 tests/cases/make_cases.py`). The files are kept in the tree; this script says how they
were made and what their known answers are.

loop_single.txt -- a synthetic locked loop in the column order of the loop deck, one time
column (wr_singlescale): t, v(ref_at_mux), v(fbo), v(clk), v(vc), i(vdd_analog).
  Reference 100 MHz, edges r_j = 2 ns + j * 10 ns, j = 0..20, record to r_20 + 2 ns; logic
  levels 0 / 1.8 V, linear edges (REF 100 ps, the others 50 ps), rising crossings of 0.9 V
  exactly at the stated times.
  Ring: in reference period j the ring period is T_j = (Tref + e_j) / 8; FBO rises at
  r_j + k T_j, k = 1..8, so its natural edge is r_j+1 + e_j; e = 300, 200, 100, 60, then 20 ps
  for j = 4..18 and 12 ps for j = 19.
  CLK rises at r_j + 200 ps + k T_j, k = 0..7 (and after r_20 at 1.25 ns steps).
  VC falls linearly from 0.95 V to 0.85 V by r_3, then stays at 0.85 V with a 4 mV triangular
  bump from r_j + 4 ns to r_j + 6 ns each period (pp 4 mV, mean +0.4 mV).
  i(vdd_analog) is -5 mA until r_16 - 1 ns, ramps to -2.5 mA by r_16 - 0.5 ns, plus a -1 mA
  trapezoid (corners r_j + 1.0, 1.1, 2.9, 3.0 ns) each period: 0.19 mA on average.
  Known answers with --fref 100e6 --window-s 50e-12 --vdd 1.8:
    locked = 1 (the last 16 comparisons carry e_4..e_19; e_3 = 60 ps lies just before them;
             VC pp 4 mV <= 10 mV)
    dj_pp_ps = 19.000 (periods r_12..r_20: mean of seven 20 ps and one 12 ps)
    power_mw = 4.8420 (1.8 V x 2.69 mA over r_16..r_20)
    phase_err_last_ps = 12.000
    vc_v = 0.8504 (mean over r_4..r_20)
loop_garbled.txt -- the first 300 rows of loop_single.txt with one value missing in row 150.
loop_flatref.txt -- the first 400 rows of loop_single.txt with v(ref_at_mux) held at 0 V.
loop_short.txt   -- the first 500 rows of loop_single.txt (too few reference periods).

wrdata_single.txt / wrdata_pairs.txt -- the same two vectors a, b in the two layouts.
wrdata_*.txt (the rest) -- one fault each, named in the file name.
"""

import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
VDD = 1.8
TREF = 10e-9
R0 = 2e-9
NREF = 21
ERR = [300e-12, 200e-12, 100e-12, 60e-12] + [20e-12] * 15 + [12e-12]
D_CLK = 200e-12


def pulse_corners(rise_times, width, edge, lo=0.0, hi=VDD):
    """Corner points (t, v) of pulses rising at each time (crossing mid-level there)."""
    pts = []
    for r in rise_times:
        pts += [(r - edge / 2, lo), (r + edge / 2, hi),
                (r + width - edge / 2, hi), (r + width + edge / 2, lo)]
    return pts


def pwl(points, t, start):
    """Piecewise-linear waveform through corner points, held before and after."""
    tp = np.array([p[0] for p in points])
    vp = np.array([p[1] for p in points])
    if tp.size == 0:
        return np.full_like(t, start)
    return np.interp(t, np.concatenate(([t[0] - 1], tp)), np.concatenate(([start], vp)))


def loop_case():
    ref = [R0 + j * TREF for j in range(NREF)]
    t_end = ref[-1] + 2e-9
    tring = [(TREF + e) / 8 for e in ERR]
    fbo, clk = [], []
    fbo_w, clk_w = [], []
    for j, tj in enumerate(tring):
        fbo += [ref[j] + k * tj for k in range(1, 9)]
        clk += [ref[j] + D_CLK + k * tj for k in range(8)]
    clk += [ref[-1] + D_CLK + k * 1.25e-9 for k in range(2)]
    ref_pts = pulse_corners(ref, TREF / 2, 100e-12)
    fbo_pts = pulse_corners(fbo, 625e-12, 50e-12)
    clk_pts = pulse_corners(clk, 625e-12, 50e-12)
    vc_pts = [(0.0, 0.95), (ref[3], 0.85)]
    for j in range(3, NREF):
        vc_pts += [(ref[j] + 4e-9, 0.85), (ref[j] + 5e-9, 0.854), (ref[j] + 6e-9, 0.85)]
    i_pts = [(ref[16] - 1e-9, -5e-3), (ref[16] - 0.5e-9, -2.5e-3)]
    base = lambda tt: np.where(tt < ref[16] - 1e-9, -5e-3,
                               np.where(tt > ref[16] - 0.5e-9, -2.5e-3,
                                        -5e-3 + 2.5e-3 * (tt - (ref[16] - 1e-9)) / 0.5e-9))
    extra_pts = []
    for r in ref:
        extra_pts += [(r + 1.0e-9, 0.0), (r + 1.1e-9, -1e-3), (r + 2.9e-9, -1e-3),
                      (r + 3.0e-9, 0.0)]
    corners = [0.0, t_end] + [p[0] for pts in (ref_pts, fbo_pts, clk_pts, vc_pts, i_pts,
                                                 extra_pts) for p in pts]
    t = np.unique(np.array([c for c in corners if 0.0 <= c <= t_end]))
    cols = [t, pwl(ref_pts, t, 0.0), pwl(fbo_pts, t, 0.0), pwl(clk_pts, t, 0.0),
            pwl(vc_pts, t, 0.95), base(t) + pwl(extra_pts, t, 0.0)]
    return np.column_stack(cols)


def write(name, rows):
    with open(os.path.join(HERE, name), "w") as f:
        for row in rows:
            f.write(" " + "  ".join("%.12g" % x for x in row) + " \n")


def write_text(name, text):
    with open(os.path.join(HERE, name), "w") as f:
        f.write(text)


def main():
    data = loop_case()
    write("loop_single.txt", data)
    garbled = data[:300].tolist()
    garbled[149] = garbled[149][:-1]
    write("loop_garbled.txt", garbled)
    flat = data[:400].copy()
    flat[:, 1] = 0.0
    write("loop_flatref.txt", flat)
    write("loop_short.txt", data[:500])

    # a, b at four time points, in the two layouts (ngspice's number format)
    t = [0.0, 1e-9, 2e-9, 3e-9]
    a = [0.0, 0.5, 1.0, 1.5]
    b = [1.8, 1.2, -0.3, 2.5e-3]
    fmt = lambda xs: " " + "  ".join("% .8e" % x for x in xs) + " \n"
    write_text("wrdata_single.txt", "".join(fmt([t[k], a[k], b[k]]) for k in range(4)))
    write_text("wrdata_pairs.txt", "".join(fmt([t[k], a[k], t[k], b[k]]) for k in range(4)))
    single = [fmt([t[k], a[k], b[k]]) for k in range(4)]
    write_text("wrdata_empty.txt", "")
    write_text("wrdata_blank.txt", "\n  \n")
    write_text("wrdata_columns.txt", "".join(single[:2]) + " 2e-9  1.0 \n" + single[3])
    write_text("wrdata_token.txt", "".join(single[:2]) + " 2e-9  1.0  x1.5 \n" + single[3])
    write_text("wrdata_nan.txt", "".join(single[:2]) + " 2e-9  nan  1.5 \n" + single[3])
    write_text("wrdata_backwards.txt", single[0] + single[2] + single[1] + single[3])
    write_text("wrdata_gap.txt", "".join(single[:2]) + "\n" + "".join(single[2:]))
    write_text("wrdata_onerow.txt", single[0])
    write_text("wrdata_pairs_skew.txt", "".join(fmt([t[k], a[k], t[k] * (k != 2), b[k]])
                                                for k in range(4)))
    # a time printed twice (ngspice's 8 digits): the earlier row is dropped
    write_text("wrdata_duptime.txt", single[0] + single[1] + fmt([1e-9, 0.7, 1.0]) +
               "".join(single[2:]))


if __name__ == "__main__":
    main()
