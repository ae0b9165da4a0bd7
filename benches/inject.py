#!/usr/bin/env python3
"""inject bench: REF offset sweep and ALIGN releases on one tuning"""

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import align  # noqa: E402
import injring as ir  # noqa: E402
import offset  # noqa: E402

TAG = "inject"
# The scenario decks are independent once the ring is tuned, and run longest first (about
# 0.7 GB each): the reduced set's three at a time, so that its two short decks follow in the
# time of one long one (its ff corner ran last in the sign-off with two at a time, run CC,
# doc/notes/ci-time.md); a slice of the full sweeps two at a time.
WORKERS_REDUCED = 3
WORKERS_FULL = 2


def jobs_for(full, part, parts):
    """Scenario decks of this run: the offset sweep at each setting, then ALIGN releases at
    each (setting, counter state); a full slice takes every parts-th from the part-th."""
    jobs = [("offset", label, None) for label, _ in ir.SETTINGS]
    jobs += [("align", label, state) for label, _ in ir.SETTINGS
             for state in (align.FULL_STATES if full else align.REDUCED_STATES[label])]
    return jobs[part - 1::parts]


def run_job(job, settings, full):
    kind, label, state = job
    band, vc, fref = settings[label]
    if kind == "offset":
        return offset.run_setting(label, band, vc, fref, offset.FULL if full else offset.REDUCED)
    phases = align.FULL_PHASES if full else align.REDUCED_PHASES
    return align.run(label, band, vc, fref, state, phases)


def job_length(job, full):
    """Reference periods a scenario deck simulates, for the order of the queue."""
    kind, label, _ = job
    fref = dict(ir.SETTINGS)[label]
    if kind == "offset":
        periods = 3 + 2 * len(offset.FULL if full else offset.REDUCED)
    else:
        periods = 7 * len(align.FULL_PHASES if full else align.REDUCED_PHASES)
    return periods / fref


def figures(jobs, results):
    """The bench's figure lines from each scenario deck's result, in job order."""
    lines = []
    swept = [job for job in jobs if job[0] == "offset"]
    if swept:
        per = {job[1]: results[job] for job in swept}
        edges = sum(r["bad_windows"] + r["runts"] for r in per.values())
        lines += [f"offset_extra_edges = {edges}",
                  f"offset_extra_pulses = {sum(r['extra'] for r in per.values())}",
                  f"offset_wrong_sign = {sum(r['wrong'] for r in per.values())}",
                  f"offset_late_dn_max_ps = {max(r['late_dn'] for r in per.values()) * 1e12:.1f}",
                  f"offset_timeouts = {sum(r['timeouts'] for r in per.values())}"]
        lines += [f"offset_zero_{label}_ps = {r['off0'] * 1e12:.1f}" for label, r in per.items()]
    released = [job for job in jobs if job[0] == "align"]
    if released:
        outcomes = [item for job in released for item in results[job]]
        lags = [lag for _, lag, _ in outcomes if lag == lag]
        lines += [f"align_releases = {len(outcomes)}",
                  f"align_failures = {sum(1 for _, _, why in outcomes if why)}",
                  f"align_release_ns_max = {max(lags, default=0.0) * 1e9:.2f}"]
    return lines


def main():
    t0 = time.time()
    full, part, parts = ir.sweep_mode()
    jobs = jobs_for(full, part, parts)
    if not jobs:
        raise SystemExit(f"part {part} of {parts} holds no scenario")
    ir.log(TAG, f"corner {ir.CORNER}, {'full' if full else 'reduced'} sweep, part {part} of "
           f"{parts}: " + ", ".join(f"{k} {lab}" + (f" {s}" if s else "") for k, lab, s in jobs))
    settings = ir.tune(TAG)

    # Run the scenarios, longest first
    order = sorted(jobs, key=lambda j: -job_length(j, full))
    with ThreadPoolExecutor(max_workers=WORKERS_FULL if full else WORKERS_REDUCED) as pool:
        futures = {job: pool.submit(run_job, job, settings, full) for job in order}
    results = {job: future.result() for job, future in futures.items()}

    for line in figures(jobs, results):
        print(line)
    print(f"wall_s = {time.time() - t0:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as err:
        print(f"inject: {err}", file=sys.stderr)
        sys.exit(1)
