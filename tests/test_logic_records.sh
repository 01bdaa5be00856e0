#!/bin/sh
if ! command -v python3 >/dev/null 2>&1; then
    echo "FAIL logic_records: python3 not found"
    exit 0
fi

mkdir -p build
WORK=$(mktemp -d build/test_logic_records.XXXXXX) || {
    echo "FAIL logic_records: cannot make a work folder under build/"
    exit 0
}
trap 'rm -rf "$WORK"' EXIT

PYTHONDONTWRITEBYTECODE=1 WORK="$WORK" python3 - <<'PYTHON' || echo "FAIL logic_records: the test script stopped"
import os
import pathlib
import sys

sys.path.insert(0, "benches")
import logic_records as records

work = pathlib.Path(os.environ["WORK"])


def check(name, condition, detail=""):
    print(f"{'PASS' if condition else 'FAIL'} {name}{': ' + detail if detail else ''}")


def cal_run(folder, samples):
    for index, figures in enumerate(samples, start=1):
        sample = work / folder / "spec" / "cal" / f"tt_sample_{index}"
        sample.mkdir(parents=True)
        text = "".join(f"{name} = {value}\n" for name, value in figures.items())
        (sample / "run.log").write_text("Circuit: cal\n" + text + "done\n")
    return work / folder


def refused(function, *arguments):
    try:
        function(*arguments)
    except ValueError:
        return True
    return False


# KNOWN ANSWER
# Column 1, 2, 3 mV: mean 2, sigma 1. Comparator 1, -1 and 0 steps of 1.0, 1.2 and 1.4 mV:
# 1.0, -1.2 and 0 mV, mean -0.0667, sigma 1.1015. Step: mean 1.2, sigma 0.2.
folder = cal_run("known", [
    {"pretrim_mv": 1.0, "cmp_offset_lsb": 1.0, "step_mv": 1.0},
    {"pretrim_mv": 3.0, "cmp_offset_lsb": -1.0, "step_mv": 1.2},
    {"pretrim_mv": 2.0, "cmp_offset_lsb": 0.0, "step_mv": 1.4},
])
stats = records.cal_statistics(records.read_cal_samples(folder))
worked = {"count": 3, "column_mean": 2.0, "column_sigma": 1.0, "comparator_mean": -0.06667,
          "comparator_sigma": 1.10151, "step_mean": 1.2, "step_sigma": 0.2}
for name, value in worked.items():
    check(f"cal_statistics_{name}", abs(stats[name] - value) < 1e-4,
          f"{stats[name]:.5f}, worked {value}")

# GARBLED OR MISSING INPUT
check("cal_samples_missing_folder_refused", refused(records.read_cal_samples, work / "none"))
folder = cal_run("no_step", [{"pretrim_mv": 1.0, "cmp_offset_lsb": 1.0}])
check("cal_sample_without_step_refused", refused(records.read_cal_samples, folder))
folder = cal_run("garbled", [{"pretrim_mv": "1.0x", "cmp_offset_lsb": 1.0, "step_mv": 1.1}])
check("cal_sample_garbled_refused", refused(records.read_cal_samples, folder))
folder = cal_run("one", [{"pretrim_mv": 1.0, "cmp_offset_lsb": 1.0, "step_mv": 1.1}])
check("cal_single_sample_refused",
      refused(records.cal_statistics, records.read_cal_samples(folder)))

# CALIBRATION AND TRACE LINES
rows = records.parse_calibrations([
    "calibration 0 column 1.50000 comparator -0.20000 trim 35 c1 16 residual -0.30000",
    "calibration 1 column 9.00000 comparator 0.10000 no cal_done",
])
check("calibration_lines_read", rows[0]["trim"] == 35 and rows[0]["residual"] == -0.3
      and rows[1]["residual"] is None)
check("calibration_garbled_refused",
      refused(records.parse_calibrations, ["calibration 0 column 1.5 comparator x trim 35"]))
check("calibration_none_refused", refused(records.parse_calibrations, ["finished"]))
points = records.parse_trace([
    "trace 200.000 rst_n 0 trim 32 swap 0 cmp_clk 0 dec 0 cal_done 0 diff 4.30000",
    "trace 750.001 rst_n 1 trim 33 swap 0 cmp_clk 0 dec 0 cal_done 0 diff 3.70000",
])
check("trace_lines_read", points[1][2] == 33 and points[1][7] == 3.7 and points[0][1] == 0)
check("trace_garbled_refused", refused(records.parse_trace, [
    "trace 200.000 rst_n 0 trim 32 swap 0 cmp_clk 0 dec 0 cal_done 0 diff 4.30000",
    "trace 750.001 rst_n 1 trim 33 swap x cmp_clk 0 dec 0 cal_done 0 diff 3.70000"]))
PYTHON
exit 0
