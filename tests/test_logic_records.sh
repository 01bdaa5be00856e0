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
# Column 1, 2, 3 mV: mean 2, sigma 1. Comparator 1, -1 and 0 steps of 1.2 mV, seen as -1.2, 1.2
# and 0 mV: mean 0, sigma 1.2. Pedestal 0.2, 0.6, 0.4 mV: mean 0.4, sigma 0.2.
folder = cal_run("known", [
    {"pretrim_mv": 1.0, "cmp_offset_lsb": 1.0, "ped_mv": 0.2},
    {"pretrim_mv": 3.0, "cmp_offset_lsb": -1.0, "ped_mv": 0.6},
    {"pretrim_mv": 2.0, "cmp_offset_lsb": 0.0, "ped_mv": 0.4},
])
stats = records.cal_statistics(records.read_cal_samples(folder, "tt"), 1.2)
worked = {"count": 3, "column_mean": 2.0, "column_sigma": 1.0, "comparator_mean": 0.0,
          "comparator_sigma": 1.2, "pedestal_mean": 0.4, "pedestal_sigma": 0.2}
for name, value in worked.items():
    check(f"cal_statistics_{name}", abs(stats[name] - value) < 1e-9,
          f"{stats[name]:.5f}, worked {value}")
check("cal_statistics_comparator_sign",
      records.cal_statistics(records.read_cal_samples(folder, "tt")[:2], 1.2)["comparator_mean"]
      == 0.0 and records.cal_statistics(records.read_cal_samples(folder, "tt")[0::2], 1.2)
      ["comparator_mean"] < 0, "one step above in the straight run must read as a negative offset")
check("cal_samples_other_corner_refused", refused(records.read_cal_samples, folder, "cross_cold"))
check("cal_statistics_zero_step_refused",
      refused(records.cal_statistics, records.read_cal_samples(folder, "tt"), 0.0))

# GARBLED OR MISSING INPUT
check("cal_samples_missing_folder_refused", refused(records.read_cal_samples, work / "none", "tt"))
folder = cal_run("no_ped", [{"pretrim_mv": 1.0, "cmp_offset_lsb": 1.0}])
check("cal_sample_without_pedestal_refused", refused(records.read_cal_samples, folder, "tt"))
folder = cal_run("garbled", [{"pretrim_mv": "1.0x", "cmp_offset_lsb": 1.0, "ped_mv": 0.1}])
check("cal_sample_garbled_refused", refused(records.read_cal_samples, folder, "tt"))
folder = cal_run("one", [{"pretrim_mv": 1.0, "cmp_offset_lsb": 1.0, "ped_mv": 0.1}])
check("cal_single_sample_refused",
      refused(records.cal_statistics, records.read_cal_samples(folder, "tt"), 1.2))

# TRIM STEP
# Sample 1 steps 1.0, 1.1, 1.2 (mean 1.1) and sample 2 1.2, 1.3, 1.4 (mean 1.3): mean 1.2 mV,
# sigma 0.141421 mV.
def step_run(folder, samples):
    for index, figures in enumerate(samples, start=1):
        sample = work / folder / "spec" / "trim_step" / f"tt_sample_{index}"
        sample.mkdir(parents=True)
        text = "".join(f"{name} = {value}\n" for name, value in figures.items())
        (sample / "run.log").write_text(text)
    return work / folder

folder = step_run("steps", [{"step_0_mv": 1.0, "step_16_mv": 1.1, "step_31_mv": 1.2},
                            {"step_0_mv": 1.2, "step_16_mv": 1.3, "step_31_mv": 1.4}])
got = records.step_statistics(folder, "tt")
check("step_statistics_known", got["count"] == 2 and abs(got["step_mean"] - 1.2) < 1e-12
      and abs(got["step_sigma"] - 0.141421) < 1e-6, str(got))
folder = step_run("steps_one", [{"step_0_mv": 1.0, "step_16_mv": 1.1, "step_31_mv": 1.2}])
check("step_single_sample_refused", refused(records.step_statistics, folder, "tt"))
folder = step_run("steps_missing", [{"step_0_mv": 1.0, "step_16_mv": 1.1},
                                    {"step_0_mv": 1.0, "step_16_mv": 1.1, "step_31_mv": 1.2}])
check("step_missing_figure_refused", refused(records.step_statistics, folder, "tt"))
folder = step_run("steps_negative", [{"step_0_mv": -1.0, "step_16_mv": 1.1, "step_31_mv": 1.2},
                                     {"step_0_mv": 1.0, "step_16_mv": 1.1, "step_31_mv": 1.2}])
check("step_negative_refused", refused(records.step_statistics, folder, "tt"))

# MODEL PARAMETERS
params = work / "column_model.params"
params.write_text("# column_model parameters at tt\nSTEP_MV 1.2\nHALF_MV 0.55\nCARRY_MV -0.05\n"
                  "PED_R_MV 0.3\nPED_S_MV -0.1\nK_HOLD 0.11\nT_DEC_NS 6.4\nNOISE_E 6.9\n")
got = records.read_parameters(params)
check("parameters_read", got == {"STEP_MV": 1.2, "HALF_MV": 0.55, "CARRY_MV": -0.05,
                                 "PED_R_MV": 0.3, "PED_S_MV": -0.1, "K_HOLD": 0.11,
                                 "T_DEC_NS": 6.4}, str(got))
# A step of 1.32 mV from the option scales the half cell by 1.1, to 0.605 mV.
got = records.read_parameters(params, 1.32)
check("parameters_step_option", abs(got["STEP_MV"] - 1.32) < 1e-12
      and abs(got["HALF_MV"] - 0.605) < 1e-12, str(got))
check("parameters_negative_step_refused", refused(records.read_parameters, params, -1.2))
check("parameters_missing_file_refused", refused(records.read_parameters, work / "none.params"))
bad = work / "garbled.params"
bad.write_text("STEP_MV 1.2\nHALF_MV 0.6 mV\nCARRY_MV 0\nPED_R_MV 0\nPED_S_MV 0\nK_HOLD 0.1\n"
               "T_DEC_NS 5\n")
check("parameters_garbled_refused", refused(records.read_parameters, bad))
bad.write_text("STEP_MV 1.2\nHALF_MV 0.6\nCARRY_MV 0\nPED_R_MV 0\nPED_S_MV 0\nT_DEC_NS 5\n")
check("parameters_missing_name_refused", refused(records.read_parameters, bad))

# MODEL ON A CAL SAMPLE
# Step 1.2 mV, half cell 0.6 mV, no carry, no comparator offset, and 1.1 steps for a code moved
# after hr holds. Each search rounds to the nearest whole code. Column +1.0 mV: the coarse zero
# lies at 16.83 codes (17), the held one where 1.3 - 1.2 (c - 16) - 0.12 (c - 17) = 0, at 17.08
# (17), and a row reads 1.3 - 1.2 = +0.1 mV at half code 34. Column -1.0 mV: coarse 15.17 (15),
# held -0.7 - 1.2 (c - 16) - 0.12 (c - 15) = 0 at 15.38 (15), so +0.5 mV at half code 30.
model = {"STEP_MV": 1.2, "HALF_MV": 0.6, "CARRY_MV": 0.0, "PED_R_MV": 0.0, "PED_S_MV": 0.0,
         "K_HOLD": 0.1, "T_DEC_NS": 5.0}
for name, pretrim, trim, residual in (("above", 1.0, 34, 0.1), ("below", -1.0, 30, 0.5)):
    sample = {"pretrim_mv": pretrim, "ped_mv": 0.3, "cmp_offset_lsb": 0.0}
    try:
        rows = records.parse_calibrations(records.simulate(
            "residual_record", work / f"sample_{name}", records.sample_parameters(sample, model)))
        check(f"model_sample_{name}", len(rows) == 1 and rows[0]["trim"] == trim
              and abs(rows[0]["residual"] - residual) < 1e-6, str(rows))
    except Exception as error:
        check(f"model_sample_{name}", False, repr(error))
check("sample_comparator_sign", abs(
      records.sample_parameters({"pretrim_mv": 0.0, "ped_mv": 0.0, "cmp_offset_lsb": -1.5},
                                model)["CMP_MEAN_MV"] - 1.8) < 1e-12)

# MEDIANS
# Model 0.1, -0.5, 0.3 and transistors 0.2, 0.9, 0.4 mV: medians 0.3 and 0.4 in either order.
# A sample without a residual on one side is left out of both.
rows = [{"model": 0.1, "transistors": 0.2}, {"model": -0.5, "transistors": 0.9},
        {"model": 0.3, "transistors": 0.4}, {"model": 2.0, "transistors": None}]
check("medians_known", records.compare_medians(rows) == (0.3, 0.4, 3),
      str(records.compare_medians(rows)))
check("medians_reversed", records.compare_medians(rows[::-1]) == (0.3, 0.4, 3))
check("medians_none_refused", refused(records.compare_medians, [{"model": None, "transistors": 0.2}]))
section = records.median_section("cross_cold", 60, 0.2333, 0.2242, 0.2020, 57, "params")
check("median_section_known", "| transistors | 0.233 |" in section and "| model, with each sample's pedestal | 0.224 |" in section
      and "| model, with the core deck's pedestal | 0.202 |" in section and "on 57 of 60 samples" in section,
      "" if "on 57 of 60 samples" in section else section)
check("median_section_missing_refused", refused(records.median_section, "tt", 3, None, 0.2, 0.2, 1, "p"))
check("median_section_nan_refused", refused(records.median_section, "tt", 3, 0.2, float("nan"), 0.2, 1, "p"))
check("median_section_agree_over_count_refused", refused(records.median_section, "tt", 3, 0.2, 0.2, 0.2, 4, "p"))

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
    "trace 200.000 rst_n 0 shr 1 shs 1 trim 32 swap 0 cmp_clk 0 dec 0 cal_done 0 diff 4.30000",
    "trace 2900.001 rst_n 1 shr 0 shs 0 trim 39 swap 0 cmp_clk 0 dec 0 cal_done 0 diff 0.37000",
])
check("trace_lines_read", points[1][4] == 39 and points[1][9] == 0.37 and points[0][1] == 0
      and points[1][2] == 0 and points[0][3] == 1)
check("trace_garbled_refused", refused(records.parse_trace, [
    "trace 200.000 rst_n 0 shr 1 shs 1 trim 32 swap 0 cmp_clk 0 dec 0 cal_done 0 diff 4.30000",
    "trace 750.001 rst_n 1 shr 1 shs 1 trim 33 swap x cmp_clk 0 dec 0 cal_done 0 diff 3.70000"]))
PYTHON
exit 0
