"""Decision offsets of the STOP mask latch by bisection, and its resolution around them."""

import argparse
import csv
import math
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import metastability, waves  # noqa: E402

CONFIG = "corners/metastability.toml"
EDGES = {"fall": 0, "rise": 1}
BRACKET_PS = (-5000.0, 1000.0)
STEPS = 13
AROUND_PS = (1, 3, 10, 30, 100, 300, 1000)
SLOW_NS = (1.0, 5.0)

# Whole STOP pulses vary by about 30 ps in width with the offset at tt, so a STOP counts as
# cut only when it is 100 ps shorter than the one far out on the taken side.
CUT_PS = 100.0
FIT_PS = (0.3, 10.0)

# The return's half height follows the source offset by half its 0.5 ns rise, less the
# delay of the STOP_EN driver. A larger skew means the offset did not reach the deck.
SKEW_PS = (-150.0, 650.0)

COLUMNS = ["corner", "edge", "source", "offset_ps", "from_decision_ps", "return_offset_ps", "shaper_offset_ps",
           "outcome", "stop_pulses", "stop_width_ns", "stop_delay_ns", "mask_transit_ns", "mask_settle_ns",
           "mask_final"]


class RunError(Exception):
    pass


def simulate(corner, edge, offset_ps, folder):
    command = ["signoff", "sim", CONFIG, "metastability", "--corner", corner, "--samples", "0",
               "--at", f"rising={EDGES[edge]}", "--at", f"offset={offset_ps:.3f}p", "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    tables = sorted((ROOT / folder).glob("spec/metastability/*/metastability.txt"))
    if result.returncode != 0 or len(tables) != 1:
        raise RunError(f"{corner} {edge} at {offset_ps:.3f} ps gave no waveform:\n{result.stdout}{result.stderr}")
    try:
        figures = metastability.measure(waves.read_table(tables[0]))
    except (waves.WaveError, ValueError) as error:
        raise RunError(f"{corner} {edge} at {offset_ps:.3f} ps: {error}") from error
    if figures["rising"] != EDGES[edge]:
        raise RunError(f"{corner} {edge} at {offset_ps:.3f} ps: the run has the other edge")
    skew = figures["return_offset_ns"] * 1e3 - offset_ps
    if not SKEW_PS[0] < skew < SKEW_PS[1]:
        raise RunError(f"{corner} {edge} at {offset_ps:.3f} ps: the return is {skew:.0f} ps from its offset")
    return figures


def bisect(run, low, high, steps):
    """Narrow [low, high] to the offset where run(offset) changes; returns the last bracket."""
    low_result, high_result = run(low), run(high)
    if low_result == high_result:
        raise RunError(f"both ends of {low} to {high} ps give the same outcome")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if run(middle) == low_result:
            low = middle
        else:
            high = middle
    return low, high


def outcome(figures, reference_ns):
    if figures["stop_pulses"] == 0:
        return "masked"
    if figures["stop_pulses"] > 1:
        return "double"
    if figures["stop_width_ns"] < reference_ns - CUT_PS * 1e-3:
        return "cut"
    return "taken"


def window(deltas, values, threshold):
    """Inner and outer width of the span of offsets whose values exceed threshold; outer is None if unbounded."""
    order = sorted(range(len(deltas)), key=lambda index: deltas[index])
    deltas = [deltas[index] for index in order]
    values = [values[index] for index in order]
    above = [index for index, value in enumerate(values) if value > threshold]
    if not above:
        return 0.0, 0.0
    first, last = above[0], above[-1]
    if first == 0 or last == len(deltas) - 1:
        return deltas[last] - deltas[first], None
    return deltas[last] - deltas[first], deltas[last + 1] - deltas[first - 1]


def resolution_fit(deltas, values, side):
    """Fit values = offset - constant * ln|delta| on one side of the decision; returns (constant, offset) in ns."""
    points = [(abs(delta), value) for delta, value in zip(deltas, values)
              if delta * side > 0 and FIT_PS[0] <= abs(delta) <= FIT_PS[1]]
    if len(points) < 3:
        raise RunError(f"{len(points)} points within {FIT_PS[0]} to {FIT_PS[1]} ps of the decision, too few to fit")
    slope, offset = np.polyfit(np.log([delta for delta, _ in points]), [value for _, value in points], 1)
    return -slope, offset


def sweep_edge(corner, edge, out, steps):
    records = []

    def run(offset_ps, source):
        folder = out / corner / edge / f"{len(records):02d}"
        figures = simulate(corner, edge, offset_ps, folder)
        records.append(dict(figures, offset_ps=offset_ps, source=source))
        return figures["stop_pulses"] > 0

    low, high = bisect(lambda offset: run(offset, "bisection"), *BRACKET_PS, steps)
    decision = 0.5 * (low + high)
    for delta in AROUND_PS:
        for sign in (-1, 1):
            run(decision + sign * delta, "sweep")

    # the STOP width far on the taken side is the reference for a cut pulse
    taken_side = 1 if records[1]["stop_pulses"] > 0 else -1
    far = [record for record in records if record["source"] == "sweep"
           and abs(record["offset_ps"] - decision - taken_side * max(AROUND_PS)) < 1e-6]
    if len(far) != 1 or far[0]["stop_pulses"] != 1:
        raise RunError(f"{corner} {edge}: no single STOP {max(AROUND_PS)} ps on the taken side")
    reference = far[0]["stop_width_ns"]

    rows = []
    for record in sorted(records, key=lambda record: record["offset_ps"]):
        final = "undecided" if record["mask_undecided"] else ("high" if record["mask_high"] else "low")
        rows.append({
            "corner": corner, "edge": edge, "source": record["source"],
            "offset_ps": f"{record['offset_ps']:.3f}",
            "from_decision_ps": f"{record['offset_ps'] - decision:.3f}",
            "return_offset_ps": f"{record['return_offset_ns'] * 1e3:.2f}",
            "shaper_offset_ps": f"{record['shaper_offset_ns'] * 1e3:.2f}",
            "outcome": outcome(record, reference),
            "stop_pulses": record["stop_pulses"],
            "stop_width_ns": f"{record['stop_width_ns']:.4f}" if "stop_width_ns" in record else "",
            "stop_delay_ns": f"{record['stop_delay_ns']:.4f}" if "stop_delay_ns" in record else "",
            "mask_transit_ns": f"{record['mask_transit_ns']:.4f}",
            "mask_settle_ns": f"{record['mask_settle_ns']:.4f}" if "mask_settle_ns" in record else "",
            "mask_final": final,
        })
    bracket = [record for record in records if record["offset_ps"] in (low, high)]
    shaper = sum(record["shaper_offset_ns"] for record in bracket) / len(bracket) * 1e3
    return {"decision": decision, "half_bracket": 0.5 * (high - low), "shaper": shaper,
            "reference": reference, "rows": rows}


def summary(corner, edge, result):
    rows = result["rows"]
    deltas = [float(row["from_decision_ps"]) for row in rows]
    transit = [float(row["mask_transit_ns"]) for row in rows]
    lines = [f"{corner} {edge}: decision at an offset of {result['decision']:.2f} +- {result['half_bracket']:.2f} ps "
             f"(shaper edge {result['shaper']:.1f} ps from STOP_EN), reference STOP {result['reference']:.3f} ns, "
             f"longest MASK transit {max(transit):.3f} ns"]
    for threshold in SLOW_NS:
        inner, outer = window(deltas, transit, threshold)
        outer = "the whole sweep" if outer is None else f"{outer:.1f} ps"
        lines.append(f"{corner} {edge}: MASK transit over {threshold:g} ns within {inner:.1f} ps to {outer}")
    far = [value for delta, value in zip(deltas, transit) if abs(abs(delta) - max(AROUND_PS)) < 1e-6]
    lines.append(f"{corner} {edge}: MASK transit {max(AROUND_PS)} ps either side {far[0]:.3f} and {far[-1]:.3f} ns")
    for side, name in ((-1, "before"), (1, "after")):
        constant, offset = resolution_fit(deltas, transit, side)
        reach = ", ".join(f"{threshold:g} ns within {math.exp((offset - threshold) / constant):.2g} ps"
                          for threshold in SLOW_NS)
        lines.append(f"{corner} {edge}: {name} the decision {constant * 1e3:.0f} ps of transit per e-fold, "
                     f"extrapolated {reach}")
    widths = [float(row["stop_width_ns"]) for row in rows if row["stop_width_ns"]]
    counts = {name: sum(row["outcome"] == name for row in rows) for name in ("taken", "cut", "double", "masked")}
    lines.append(f"{corner} {edge}: shortest STOP {min(widths):.3f} ns, outcomes {counts}")
    return lines


def write_csv(path, command, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# {command}\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default="tt")
    parser.add_argument("--steps", type=int, default=STEPS)
    parser.add_argument("--out", default="build/metastability")
    parser.add_argument("--csv", default="build/metastability/metastability.csv")
    parser.add_argument("-j", "--jobs", type=int, default=2, choices=(1, 2))
    arguments = parser.parse_args()
    command = "python3 bench/metastability.py " + " ".join(sys.argv[1:])
    out = Path(arguments.out)

    rows = []
    for corner in arguments.corners.split(","):
        start = time.time()
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            jobs = {edge: pool.submit(sweep_edge, corner, edge, out, arguments.steps) for edge in EDGES}
            try:
                results = {edge: job.result() for edge, job in jobs.items()}
            except RunError as error:
                print(error, file=sys.stderr)
                return 1
        for edge, result in results.items():
            rows += result["rows"]
            print("\n".join(summary(corner, edge, result)), flush=True)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"{corner}: {time.time() - start:.0f} s wall, {usage.ru_utime / 60:.1f} CPU minutes so far", flush=True)
        write_csv(Path(arguments.csv), command, rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
