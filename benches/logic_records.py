#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import pathlib
import random
import re
import statistics
import subprocess
import sys

SOURCES = ["rtl/trim_sar.sv", "model/column_model.sv"]
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")
LIMIT_MV = 1.5


# CAL BENCH SAMPLES

def read_cal_samples(run_folder):
    """Figures of every mismatch sample of a cal bench run, one dict a sample."""
    logs = sorted(pathlib.Path(run_folder).glob("spec/cal/*_sample_*/run.log"))
    if not logs:
        raise ValueError(f"no cal bench samples under {run_folder}")
    samples = []
    for log in logs:
        figures = {}
        for line in log.read_text().splitlines():
            match = FIGURE.match(line.strip())
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise ValueError(f"{log}: {line.strip()!r} is not a number")
        for name in ("pretrim_mv", "cmp_offset_lsb", "step_mv"):
            if name not in figures or not math.isfinite(figures[name]):
                raise ValueError(f"{log}: no {name}")
        samples.append(figures)
    return samples


def cal_statistics(samples):
    """Mean and sigma of the column offset, the comparator offset and the step, in mV."""
    if len(samples) < 2:
        raise ValueError("a sigma needs two samples or more")
    column = [s["pretrim_mv"] for s in samples]
    comparator = [s["cmp_offset_lsb"] * s["step_mv"] for s in samples]
    step = [s["step_mv"] for s in samples]
    return {
        "count": len(samples),
        "column_mean": statistics.fmean(column),
        "column_sigma": statistics.stdev(column),
        "comparator_mean": statistics.fmean(comparator),
        "comparator_sigma": statistics.stdev(comparator),
        "step_mean": statistics.fmean(step),
        "step_sigma": statistics.stdev(step),
        "step_min": min(step),
        "step_max": max(step),
        "residuals": sorted(s["residual_mv"] for s in samples if "residual_mv" in s),
    }


# ICARUS

def simulate(top, work, parameters):
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
    command += [f"-P{top}.{name}={value}" for name, value in parameters.items()]
    command += [f"benches/{top}.sv"] + SOURCES
    subprocess.run(command, check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=1800)
    if run.returncode != 0 or f"finished {top}" not in run.stdout.splitlines():
        raise RuntimeError(f"{top} stopped early (vvp exit {run.returncode})")
    return run.stdout.splitlines()


CALIBRATION = re.compile(r"^calibration (\d+) column (\S+) comparator (\S+) "
                         r"(?:trim (\d+) c1 (\d+) residual (\S+)|no cal_done)$")


def parse_calibrations(lines):
    rows = []
    for line in lines:
        if not line.startswith("calibration "):
            continue
        match = CALIBRATION.match(line)
        if not match:
            raise ValueError(f"garbled line {line!r}")
        index, column, comparator, trim, c1, residual = match.groups()
        rows.append({
            "column": float(column),
            "comparator": float(comparator),
            "trim": int(trim) if trim is not None else None,
            "c1": int(c1) if c1 is not None else None,
            "residual": float(residual) if residual is not None else None,
        })
    if not rows:
        raise ValueError("no calibration was printed")
    return rows


# RESIDUAL RECORD

def residual_record(args):
    stats = cal_statistics(read_cal_samples(args.cal))
    draw = random.Random(args.seed)
    groups = []
    for group in range(args.groups):
        step = draw.gauss(stats["step_mean"], stats["step_sigma"])
        carry = draw.gauss(0.0, args.carry_sigma_lsb) * step
        groups.append({"STEP_MV": step, "HALF_MV": step / 2.0, "CARRY_MV": carry,
                       "COLUMN_SIGMA_MV": stats["column_sigma"],
                       "CMP_SIGMA_MV": stats["comparator_sigma"],
                       "COUNT": args.count, "SEED": group + 1})

    work = pathlib.Path(args.work)

    def run_group(index):
        lines = simulate("residual_record", work / f"group_{index}", groups[index])
        rows = parse_calibrations(lines)
        for row in rows:
            row.update(step=groups[index]["STEP_MV"], carry=groups[index]["CARRY_MV"], group=index)
        return rows

    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        rows = [row for result in pool.map(run_group, range(len(groups))) for row in result]

    unfinished = [row for row in rows if row["residual"] is None]
    finished = [row for row in rows if row["residual"] is not None]
    magnitudes = sorted(abs(row["residual"]) for row in finished)
    over = [row for row in finished if abs(row["residual"]) > LIMIT_MV]
    share = len(over) / len(rows)

    def quantile(fraction):
        return magnitudes[min(len(magnitudes) - 1, int(fraction * len(magnitudes)))]

    out = pathlib.Path(args.out)
    plot_residual(magnitudes, stats["residuals"], out.with_suffix(".png"))

    lines = [
        "# Residual offset after trim, on the model",
        "",
        f"The trim search (rtl/trim_sar.sv) ran {len(rows):,} calibrations against the column "
        f"model (model/column_model.sv) in Icarus, made by `make logic-residual`. The column and "
        f"comparator offsets are Gaussian, with the sigmas of the cal bench's "
        f"{stats['count']} mismatch samples ({args.title_run}). The calibrations fall into "
        f"{args.groups} groups of {args.count}, and each group draws its own trim step from the "
        f"samples' step and its own carry from code 15 to 16, because the model takes both as "
        f"parameters.",
        "",
        "| input | value | source |",
        "|---|---|---|",
        f"| column offset before trim, sigma | {stats['column_sigma']:.3f} mV "
        f"(mean {stats['column_mean']:+.3f} mV, not applied) | cal bench, pretrim_mv |",
        f"| comparator offset, sigma | {stats['comparator_sigma']:.3f} mV "
        f"(mean {stats['comparator_mean']:+.3f} mV, not applied) | cal bench, "
        f"cmp_offset_lsb times step_mv |",
        f"| trim step | {stats['step_mean']:.3f} mV, sigma {stats['step_sigma']:.3f} mV "
        f"({stats['step_min']:.3f} to {stats['step_max']:.3f}) | cal bench, step_mv |",
        f"| half cell | half the group's step | nominal |",
        f"| carry from code 15 to 16 | sigma {args.carry_sigma_lsb:.3f} step | "
        f"{args.carry_source} |",
        "",
        "| result | value |",
        "|---|---|",
        f"| calibrations | {len(rows):,} |",
        f"| without cal_done | {len(unfinished)} |",
        f"| median residual | {quantile(0.5):.3f} mV |",
        f"| 99th percentile | {quantile(0.99):.3f} mV |",
        f"| largest residual | {magnitudes[-1]:.3f} mV |",
        f"| over {LIMIT_MV} mV | {len(over)} ({100.0 * share:.3f} %) |",
        "",
    ]
    if stats["residuals"]:
        transistors = stats["residuals"]
        lines += [
            f"The same cal bench samples, on transistors, left {transistors[0]:.3f} to "
            f"{transistors[-1]:.3f} mV (median {statistics.median(transistors):.3f} mV), "
            f"shown as ticks under the histogram.",
            "",
        ]
    lines += [
        f"![Residual offset after trim]({out.with_suffix('.png').name})",
        "",
    ]
    if over or unfinished:
        lines += ["Calibrations over the limit or without cal_done:", "",
                  "| group | step (mV) | carry (mV) | column (mV) | comparator (mV) | trim | "
                  "residual (mV) |", "|---|---|---|---|---|---|---|"]
        for row in (over + unfinished)[:50]:
            residual = "none" if row["residual"] is None else f"{row['residual']:+.3f}"
            trim = "none" if row["trim"] is None else str(row["trim"])
            lines.append(f"| {row['group']} | {row['step']:.3f} | {row['carry']:+.3f} | "
                         f"{row['column']:+.3f} | {row['comparator']:+.3f} | {trim} | "
                         f"{residual} |")
        lines.append("")
    else:
        lines += [f"No calibration left more than {LIMIT_MV} mV, and every one raised cal_done.",
                  ""]
    out.with_suffix(".md").write_text("\n".join(lines))
    print(f"residual record: {len(rows)} calibrations, {len(over)} over {LIMIT_MV} mV, "
          f"{len(unfinished)} without cal_done")
    return 0


def plot_residual(magnitudes, transistors, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.0, 3.2), dpi=100)
    top = max([LIMIT_MV * 1.1, magnitudes[-1] * 1.05] + [t * 1.05 for t in transistors])
    counts, _, _ = axes.hist(magnitudes, bins=60, range=(0.0, top), color="#4a6fa5",
                             label=f"model, {len(magnitudes):,} calibrations")
    if transistors:
        axes.plot(transistors, [-0.04 * max(counts)] * len(transistors), "|", color="#202020",
                  markersize=8, label="cal bench samples, transistors")
    axes.axvline(LIMIT_MV, color="#b03030", linestyle="--", linewidth=1.0, label="limit")
    axes.set_xlabel("|out_r - out_s| after cal_done (mV)")
    axes.set_ylabel("calibrations")
    axes.set_title("Residual offset after trim", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# SEQUENCE RECORD

TRACE = re.compile(r"^trace (\S+) rst_n ([01]) trim (\d+) swap ([01]) cmp_clk ([01]) dec ([01]) "
                   r"cal_done ([01]) diff (\S+)$")


def parse_trace(lines):
    points = []
    for line in lines:
        if not line.startswith("trace "):
            continue
        match = TRACE.match(line)
        if not match:
            raise ValueError(f"garbled line {line!r}")
        values = match.groups()
        points.append([float(values[0])] + [int(v) for v in values[1:7]] + [float(values[7])])
    if len(points) < 2:
        raise ValueError("no trace was printed")
    return points


def sequence_record(args):
    stats = cal_statistics(read_cal_samples(args.cal))
    step = stats["step_mean"]
    parameters = {"STEP_MV": step, "HALF_MV": step / 2.0, "CARRY_MV": 0.0,
                  "COLUMN_MV": args.column_mv, "CMP_MV": args.comparator_mv}
    points = parse_trace(simulate("sequence_record", pathlib.Path(args.work), parameters))

    out = pathlib.Path(args.out)
    plot_sequence(points, out.with_suffix(".png"), args)
    release = next(p[0] for p in points if p[1] == 1)
    done = next(p[0] for p in points if p[6] == 1)
    final = points[-1]
    lines = [
        "# Calibration sequence, on the model",
        "",
        f"One calibration of the trim search (rtl/trim_sar.sv) against the column model, made by "
        f"`make logic-sequence`. The column offset is {args.column_mv:+.2f} mV and the comparator "
        f"offset {args.comparator_mv:+.2f} mV, with the mean trim step of the cal bench's samples "
        f"({step:.3f} mV at {args.title_run}), a half cell of half a step and no carry. The bench "
        f"clock is 10 MHz.",
        "",
        "| result | value |",
        "|---|---|",
        f"| rst_n rising to cal_done rising | {(done - release) / 1000.0:.3f} us |",
        f"| final trim | {final[2]} half units |",
        f"| out_r - out_s after cal_done | {final[7]:+.3f} mV |",
        "",
        f"![Calibration sequence]({out.with_suffix('.png').name})",
        "",
    ]
    out.with_suffix(".md").write_text("\n".join(lines))
    print(f"sequence record: trim {final[2]}, residual {final[7]:+.3f} mV")
    return 0


def plot_sequence(points, path, args):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    end = points[-1][0]
    times = [p[0] / 1000.0 for p in points] + [end / 1000.0]
    rows = [("trim", 2), ("swap", 3), ("cmp_clk", 4), ("dec", 5), ("cal_done", 6),
            ("out_r - out_s (mV)", 7)]
    heights = [2.0, 0.6, 0.6, 0.6, 0.6, 2.0]
    figure, axes = plt.subplots(len(rows), 1, sharex=True, figsize=(6.5, 5.2), dpi=100,
                                gridspec_kw={"height_ratios": heights})
    for axis, (label, column) in zip(axes, rows):
        values = [p[column] for p in points] + [points[-1][column]]
        axis.step(times, values, where="post", color="#4a6fa5", linewidth=1.0)
        axis.set_ylabel(label, rotation=0, ha="right", va="center", fontsize=8)
        axis.tick_params(labelsize=7)
        if column in (3, 4, 5, 6):
            axis.set_yticks([0, 1])
            axis.set_ylim(-0.2, 1.2)
    axes[-1].axhline(0.0, color="#888888", linewidth=0.6)
    axes[-1].set_xlabel("time (us)")
    axes[0].set_title(f"Calibration on the model, column {args.column_mv:+.2f} mV, "
                      f"comparator {args.comparator_mv:+.2f} mV", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# COMMAND LINE

def main(argv):
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="record", required=True)

    residual = commands.add_parser("residual")
    residual.add_argument("--cal", required=True)
    residual.add_argument("--out", required=True)
    residual.add_argument("--work", default="build/logic_records/residual")
    residual.add_argument("--groups", type=int, default=40)
    residual.add_argument("--count", type=int, default=500)
    residual.add_argument("--seed", type=int, default=1)
    residual.add_argument("--jobs", type=int, default=2)
    residual.add_argument("--carry-sigma-lsb", type=float, required=True)
    residual.add_argument("--carry-source", required=True)
    residual.add_argument("--title-run", required=True)

    sequence = commands.add_parser("sequence")
    sequence.add_argument("--cal", required=True)
    sequence.add_argument("--out", required=True)
    sequence.add_argument("--work", default="build/logic_records/sequence")
    sequence.add_argument("--column-mv", type=float, default=4.3)
    sequence.add_argument("--comparator-mv", type=float, default=1.5)
    sequence.add_argument("--title-run", required=True)

    args = parser.parse_args(argv)
    try:
        if args.record == "residual":
            return residual_record(args)
        return sequence_record(args)
    except (ValueError, RuntimeError, subprocess.CalledProcessError) as error:
        print(f"logic_records: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
