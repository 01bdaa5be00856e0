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

def read_figures(log):
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"{log}: {line.strip()!r} is not a number")
    return figures


def read_cal_samples(run_folder, corner, names=("pretrim_mv", "cmp_offset_lsb", "ped_mv")):
    """Figures of every mismatch sample of a cal bench run at a corner, one dict a sample, in
    sample order."""
    logs = list(pathlib.Path(run_folder).glob(f"spec/cal/{corner}_sample_*/run.log"))
    if not logs:
        raise ValueError(f"no cal bench samples at {corner} under {run_folder}")
    logs.sort(key=lambda log: int(log.parent.name.rsplit("_", 1)[1]))
    samples = []
    for log in logs:
        figures = read_figures(log)
        for name in names:
            if name not in figures or not math.isfinite(figures[name]):
                raise ValueError(f"{log}: no {name}")
        figures["sample"] = log.parent.name
        samples.append(figures)
    return samples


def cal_statistics(samples, step_mv):
    """Mean and sigma of the column offset, the comparator offset and the pedestal, in mV.

    The comparator offset is seen as out_r - out_s in the straight run, which moves the straight
    code down and the swapped code up, so it is -(c2 - c1) / 2 steps."""
    if len(samples) < 2:
        raise ValueError("a sigma needs two samples or more")
    if not step_mv > 0:
        raise ValueError(f"the trim step must be positive, not {step_mv}")
    column = [s["pretrim_mv"] for s in samples]
    comparator = [-s["cmp_offset_lsb"] * step_mv for s in samples]
    pedestal = [s["ped_mv"] for s in samples]
    return {
        "count": len(samples),
        "column_mean": statistics.fmean(column),
        "column_sigma": statistics.stdev(column),
        "comparator_mean": statistics.fmean(comparator),
        "comparator_sigma": statistics.stdev(comparator),
        "pedestal_mean": statistics.fmean(pedestal),
        "pedestal_sigma": statistics.stdev(pedestal),
        "residuals": sorted(s["residual_mv"] for s in samples if "residual_mv" in s),
    }


# TRIM STEP OVER MISMATCH SAMPLES
# Each sample's step is the mean of the trim_step bench's steps at codes 0, 16 and 31, as the
# model's single STEP_MV is a mean over the code range.
STEP_FIGURES = ("step_0_mv", "step_16_mv", "step_31_mv")


def step_statistics(run_folder, corner):
    logs = list(pathlib.Path(run_folder).glob(f"spec/trim_step/{corner}_sample_*/run.log"))
    if len(logs) < 2:
        raise ValueError(f"fewer than two trim_step samples at {corner} under {run_folder}")
    steps = []
    for log in logs:
        figures = read_figures(log)
        for name in STEP_FIGURES:
            if name not in figures or not math.isfinite(figures[name]) or figures[name] <= 0:
                raise ValueError(f"{log}: no positive {name}")
        steps.append(statistics.fmean(figures[name] for name in STEP_FIGURES))
    return {"count": len(steps), "step_mean": statistics.fmean(steps),
            "step_sigma": statistics.stdev(steps)}


def step_record(args):
    stats = step_statistics(args.run, args.corner)
    print(f"samples = {stats['count']}")
    print(f"step_mean_mv = {stats['step_mean']:.4f}")
    print(f"step_sigma_mv = {stats['step_sigma']:.4f}")
    return 0


# MODEL PARAMETERS
# column_model.params of the model bench: "NAME value" lines, comments after #.
RECORD_PARAMETERS = ("STEP_MV", "HALF_MV", "CARRY_MV", "PED_R_MV", "PED_S_MV", "K_HOLD", "T_DEC_NS")


def read_parameters(path, step_mv=None):
    """The search's parameters from a model run, with the step (and the half cell in proportion)
    set from an option where one is given."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"no model parameters at {path}")
    parameters = {}
    for line in path.read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"{path}: garbled line {line!r}")
        try:
            parameters[fields[0]] = float(fields[1])
        except ValueError:
            raise ValueError(f"{path}: {line!r} is not a number")
    chosen = {}
    for name in RECORD_PARAMETERS:
        if name not in parameters or not math.isfinite(parameters[name]):
            raise ValueError(f"{path}: no {name}")
        chosen[name] = parameters[name]
    if not chosen["STEP_MV"] > 0:
        raise ValueError(f"{path}: STEP_MV is not positive")
    if step_mv is not None:
        if not step_mv > 0:
            raise ValueError(f"the trim step must be positive, not {step_mv}")
        chosen["HALF_MV"] *= step_mv / chosen["STEP_MV"]
        chosen["STEP_MV"] = step_mv
    return chosen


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
    model = read_parameters(args.params, args.step_mv)
    stats = cal_statistics(read_cal_samples(args.cal, args.corner), model["STEP_MV"])
    draw = random.Random(args.seed)
    groups = []
    for group in range(args.groups):
        step = draw.gauss(model["STEP_MV"], args.step_sigma_mv)
        carry = draw.gauss(0.0, args.carry_sigma_lsb) * step
        pedestal = draw.gauss(model["PED_R_MV"] - model["PED_S_MV"], stats["pedestal_sigma"])
        groups.append({"STEP_MV": step, "HALF_MV": model["HALF_MV"] * step / model["STEP_MV"],
                       "CARRY_MV": carry, "PED_R_MV": pedestal, "PED_S_MV": 0.0,
                       "K_HOLD": model["K_HOLD"], "T_DEC_NS": model["T_DEC_NS"],
                       "COLUMN_SIGMA_MV": stats["column_sigma"],
                       "CMP_SIGMA_MV": stats["comparator_sigma"],
                       "COUNT": args.count, "SEED": group + 1})

    work = pathlib.Path(args.work)

    def run_group(index):
        lines = simulate("residual_record", work / f"group_{index}", groups[index])
        rows = parse_calibrations(lines)
        for row in rows:
            row.update(step=groups[index]["STEP_MV"], carry=groups[index]["CARRY_MV"],
                       pedestal=groups[index]["PED_R_MV"], group=index)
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
        f"The trim search (rtl/trim_sar.sv, coarse runs on tracking holds and a fine phase on "
        f"held samples) ran {len(rows):,} calibrations against the column model "
        f"(model/column_model.sv) in Icarus, made by `make logic-residual`. The row lines follow "
        f"the cal bench, and the residual is read on one pair of samples in a row's order after "
        f"cal_done. The column and comparator offsets are Gaussian, with the sigmas of the cal "
        f"bench's {stats['count']} mismatch samples ({args.title_run}). The calibrations fall "
        f"into {args.groups} groups of {args.count}, and each group draws its own trim step, "
        f"carry from code 15 to 16 and hold pedestal, because the model takes them as "
        f"parameters. The held step and the decision delay are the model bench's "
        f"({args.params}).",
        "",
        "| input | value | source |",
        "|---|---|---|",
        f"| column offset before trim, sigma | {stats['column_sigma']:.3f} mV "
        f"(mean {stats['column_mean']:+.3f} mV, not applied) | cal bench, pretrim_mv |",
        f"| comparator offset, sigma | {stats['comparator_sigma']:.3f} mV "
        f"(mean {stats['comparator_mean']:+.3f} mV, not applied) | cal bench, "
        f"cmp_offset_lsb times the step |",
        f"| hold pedestal, out_r - out_s | {model['PED_R_MV'] - model['PED_S_MV']:+.3f} mV, "
        f"sigma {stats['pedestal_sigma']:.3f} mV | model bench (PED_R_MV - PED_S_MV); sigma of "
        f"the cal bench's ped_mv (mean {stats['pedestal_mean']:+.3f} mV, not applied) |",
        f"| trim step | {model['STEP_MV']:.3f} mV, sigma {args.step_sigma_mv:.3f} mV | "
        f"{args.step_source} |",
        f"| half cell | {model['HALF_MV'] / model['STEP_MV']:.3f} of the group's step | "
        f"model bench, HALF_MV over STEP_MV |",
        f"| carry from code 15 to 16 | sigma {args.carry_sigma_lsb:.3f} step | "
        f"{args.carry_source} |",
        f"| extra share of a step on held samples | {model['K_HOLD']:.3f} | model bench, K_HOLD |",
        f"| decision delay | {model['T_DEC_NS']:.2f} ns | model bench, T_DEC_NS |",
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
                  "| group | step (mV) | carry (mV) | pedestal (mV) | column (mV) | "
                  "comparator (mV) | trim | residual (mV) |",
                  "|---|---|---|---|---|---|---|---|"]
        for row in (over + unfinished)[:50]:
            residual = "none" if row["residual"] is None else f"{row['residual']:+.3f}"
            trim = "none" if row["trim"] is None else str(row["trim"])
            lines.append(f"| {row['group']} | {row['step']:.3f} | {row['carry']:+.3f} | "
                         f"{row['pedestal']:+.3f} | {row['column']:+.3f} | "
                         f"{row['comparator']:+.3f} | {trim} | {residual} |")
        lines.append("")
    else:
        lines += [f"No calibration left more than {LIMIT_MV} mV, and every one raised cal_done.",
                  ""]
    out.with_suffix(".md").write_text("\n".join(lines))
    print(f"residual record: {len(rows)} calibrations, {len(over)} over {LIMIT_MV} mV, "
          f"{len(unfinished)} without cal_done")
    return 0


# MODEL ON THE CAL BENCH'S SAMPLES
# Each sample's own offsets go through the model, one calibration each, once with the sample's
# pedestal (ped_mv) and once with the model bench's (PED_R_MV - PED_S_MV). Both are shown because
# the cal bench reads ped_mv against a tracking level 90 ns after the coarse mean is applied, which
# at tt still lies 0.3 mV from its settled value.

def sample_parameters(sample, model, pedestal_mv=None):
    if pedestal_mv is None:
        pedestal_mv = sample["ped_mv"]
    return {"STEP_MV": model["STEP_MV"], "HALF_MV": model["HALF_MV"],
            "CARRY_MV": model["CARRY_MV"], "K_HOLD": model["K_HOLD"],
            "T_DEC_NS": model["T_DEC_NS"], "PED_R_MV": pedestal_mv, "PED_S_MV": 0.0,
            "COLUMN_MEAN_MV": sample["pretrim_mv"], "COLUMN_SIGMA_MV": 0.0,
            "CMP_MEAN_MV": -sample["cmp_offset_lsb"] * model["STEP_MV"], "CMP_SIGMA_MV": 0.0,
            "COUNT": 1, "SEED": 1}


def compare_medians(rows, key="model"):
    """Medians of |residual| over the samples that have one on both, model and transistors."""
    both = [row for row in rows
            if row[key] is not None and row["transistors"] is not None]
    if not both:
        raise ValueError("no sample has a residual on both the model and the transistors")
    return (statistics.median(abs(row[key]) for row in both),
            statistics.median(abs(row["transistors"]) for row in both), len(both))


def median_section(corner, count, transistors, model, deck, agree, params):
    for value in (transistors, model, deck):
        if value is None or math.isnan(value):
            raise ValueError("a median is missing")
    if count < 1 or not 0 <= agree <= count:
        raise ValueError(f"{agree} trims agreeing of {count} samples")
    return (f"\n## The model on the same samples\n\n"
            f"The column model ran on each sample's own column and comparator offsets before "
            f"trim, with the model bench's parameters at {corner} ({params}), by `make "
            f"model-samples`. The model's trim equals the transistors' on {agree} of {count} "
            f"samples.\n\n"
            f"| residual in a row's order | median, mV |\n|---|---|\n"
            f"| transistors | {transistors:.3f} |\n"
            f"| model, with each sample's pedestal | {model:.3f} |\n"
            f"| model, with the core deck's pedestal | {deck:.3f} |\n")


def sample_record(args):
    model = read_parameters(args.params, args.step_mv)
    samples = read_cal_samples(args.cal, args.corner, ("pretrim_mv", "cmp_offset_lsb", "ped_mv", "trim"))
    work = pathlib.Path(args.work)

    def run_model(sample, folder, pedestal_mv):
        lines = simulate("residual_record", work / sample["sample"] / folder,
                         sample_parameters(sample, model, pedestal_mv))
        calibration = parse_calibrations(lines)
        if len(calibration) != 1:
            raise ValueError(f"{sample['sample']}: {len(calibration)} calibrations, not one")
        return calibration[0]

    def run_sample(index):
        sample = samples[index]
        own = run_model(sample, "sample_pedestal", None)
        deck = run_model(sample, "deck_pedestal", model["PED_R_MV"] - model["PED_S_MV"])
        return {"sample": sample["sample"], "pretrim": sample["pretrim_mv"],
                "pedestal": sample["ped_mv"], "cmp_lsb": sample["cmp_offset_lsb"],
                "trim_transistors": int(sample["trim"]), "trim_model": own["trim"],
                "trim_deck": deck["trim"], "transistors": sample.get("residual_mv"),
                "model": own["residual"], "deck": deck["residual"]}

    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        rows = list(pool.map(run_sample, range(len(samples))))

    def shown(value, text="{:.4f}"):
        return "none" if value is None else text.format(value)

    print(f"model on the cal samples of {args.cal} at {args.corner}: step "
          f"{model['STEP_MV']:.4f} mV, half {model['HALF_MV']:.4f} mV, carry "
          f"{model['CARRY_MV']:+.4f} mV, K_HOLD {model['K_HOLD']:.4f}, T_DEC "
          f"{model['T_DEC_NS']:.2f} ns, model bench's pedestal "
          f"{model['PED_R_MV'] - model['PED_S_MV']:+.4f} mV ({args.params})")
    print("sample pretrim_mv ped_mv cmp_lsb | trim: transistors model model_deck_ped | "
          "residual_mv: transistors model model_deck_ped")
    for row in rows:
        print(f"{row['sample']} {row['pretrim']:+.4f} {row['pedestal']:+.4f} "
              f"{row['cmp_lsb']:+.1f} | {row['trim_transistors']} {shown(row['trim_model'], '{}')} "
              f"{shown(row['trim_deck'], '{}')} | {shown(row['transistors'])} "
              f"{shown(None if row['model'] is None else abs(row['model']))} "
              f"{shown(None if row['deck'] is None else abs(row['deck']))}")
    missing = [row["sample"] for row in rows
               if row["transistors"] is None or row["model"] is None or row["deck"] is None]
    if missing:
        print(f"left out of a median, no residual on one side: {' '.join(missing)}")
    model_median, transistor_median, count = compare_medians(rows, "model")
    deck_median, deck_transistors, deck_count = compare_medians(rows, "deck")
    print(f"samples = {count}")
    print(f"median_residual_transistors_mv = {transistor_median:.4f}")
    print(f"median_residual_model_mv = {model_median:.4f}")
    if deck_count != count:
        print(f"samples_deck_ped = {deck_count}")
        print(f"median_residual_transistors_deck_ped_mv = {deck_transistors:.4f}")
    print(f"median_residual_model_deck_ped_mv = {deck_median:.4f}")
    if args.append_record:
        agree = sum(1 for row in rows if row["trim_model"] == row["trim_transistors"])
        section = median_section(args.corner, count, transistor_median, model_median,
                                 deck_median, agree, args.params)
        with open(args.append_record, "a") as record:
            record.write(section)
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

TRACE = re.compile(r"^trace (\S+) rst_n ([01]) shr ([01]) shs ([01]) trim (\d+) swap ([01]) "
                   r"cmp_clk ([01]) dec ([01]) cal_done ([01]) diff (\S+)$")


def parse_trace(lines):
    points = []
    for line in lines:
        if not line.startswith("trace "):
            continue
        match = TRACE.match(line)
        if not match:
            raise ValueError(f"garbled line {line!r}")
        values = match.groups()
        points.append([float(values[0])] + [int(v) for v in values[1:9]] + [float(values[9])])
    if len(points) < 2:
        raise ValueError("no trace was printed")
    return points


def sequence_record(args):
    model = read_parameters(args.params, args.step_mv)
    parameters = dict(model, COLUMN_MV=args.column_mv, CMP_MV=args.comparator_mv)
    points = parse_trace(simulate("sequence_record", pathlib.Path(args.work), parameters))

    out = pathlib.Path(args.out)
    plot_sequence(points, out.with_suffix(".png"), args)
    release = next(p[0] for p in points if p[1] == 1)
    done = next(p[0] for p in points if p[8] == 1)
    final = points[-1]
    lines = [
        "# Calibration sequence, on the model",
        "",
        f"One calibration of the trim search (rtl/trim_sar.sv) against the column model, made by "
        f"`make logic-sequence`. The column offset is {args.column_mv:+.2f} mV and the comparator "
        f"offset {args.comparator_mv:+.2f} mV. The trim step ({model['STEP_MV']:.3f} mV), half "
        f"cell, carry, hold pedestals "
        f"({model['PED_R_MV'] - model['PED_S_MV']:+.3f} mV on out_r - out_s), held step and "
        f"decision delay are the model bench's at {args.title_run} ({args.params}). The bench "
        f"clock is 10 MHz, and shr and shs follow the cal bench: both hold for the fine phase, "
        f"and the residual is read on one pair of samples in a row's order after cal_done.",
        "",
        "| result | value |",
        "|---|---|",
        f"| rst_n rising to cal_done rising | {(done - release) / 1000.0:.3f} us |",
        f"| final trim | {final[4]} half units |",
        f"| out_r - out_s in a row's order after cal_done | {final[9]:+.3f} mV |",
        "",
        f"![Calibration sequence]({out.with_suffix('.png').name})",
        "",
    ]
    out.with_suffix(".md").write_text("\n".join(lines))
    print(f"sequence record: trim {final[4]}, residual {final[9]:+.3f} mV")
    return 0


def plot_sequence(points, path, args):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    end = points[-1][0]
    times = [p[0] / 1000.0 for p in points] + [end / 1000.0]
    rows = [("shr", 2), ("shs", 3), ("trim", 4), ("swap", 5), ("cmp_clk", 6), ("dec", 7),
            ("cal_done", 8), ("out_r - out_s (mV)", 9)]
    heights = [0.6, 0.6, 2.0, 0.6, 0.6, 0.6, 0.6, 2.0]
    figure, axes = plt.subplots(len(rows), 1, sharex=True, figsize=(6.5, 6.2), dpi=100,
                                gridspec_kw={"height_ratios": heights})
    for axis, (label, column) in zip(axes, rows):
        values = [p[column] for p in points] + [points[-1][column]]
        axis.step(times, values, where="post", color="#4a6fa5", linewidth=1.0)
        axis.set_ylabel(label, rotation=0, ha="right", va="center", fontsize=8)
        axis.tick_params(labelsize=7)
        if column in (2, 3, 5, 6, 7, 8):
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
    residual.add_argument("--corner", required=True)
    residual.add_argument("--params", required=True)
    residual.add_argument("--step-mv", type=float)
    residual.add_argument("--step-sigma-mv", type=float, required=True)
    residual.add_argument("--step-source", required=True)
    residual.add_argument("--out", required=True)
    residual.add_argument("--work", default="build/logic_records/residual")
    residual.add_argument("--groups", type=int, default=40)
    residual.add_argument("--count", type=int, default=500)
    residual.add_argument("--seed", type=int, default=1)
    residual.add_argument("--jobs", type=int, default=2)
    residual.add_argument("--carry-sigma-lsb", type=float, required=True)
    residual.add_argument("--carry-source", required=True)
    residual.add_argument("--title-run", required=True)

    samples = commands.add_parser("samples")
    samples.add_argument("--cal", required=True)
    samples.add_argument("--corner", required=True)
    samples.add_argument("--params", required=True)
    samples.add_argument("--step-mv", type=float)
    samples.add_argument("--work", default="build/logic_records/samples")
    samples.add_argument("--jobs", type=int, default=2)
    samples.add_argument("--append-record")

    step = commands.add_parser("step")
    step.add_argument("--run", required=True)
    step.add_argument("--corner", required=True)

    sequence = commands.add_parser("sequence")
    sequence.add_argument("--params", required=True)
    sequence.add_argument("--step-mv", type=float)
    sequence.add_argument("--out", required=True)
    sequence.add_argument("--work", default="build/logic_records/sequence")
    sequence.add_argument("--column-mv", type=float, default=4.3)
    sequence.add_argument("--comparator-mv", type=float, default=1.5)
    sequence.add_argument("--title-run", required=True)

    args = parser.parse_args(argv)
    try:
        if args.record == "residual":
            return residual_record(args)
        if args.record == "samples":
            return sample_record(args)
        if args.record == "step":
            return step_record(args)
        return sequence_record(args)
    except (ValueError, RuntimeError, subprocess.CalledProcessError) as error:
        print(f"logic_records: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
