import json
import os
import resource
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
BUILD = Path(os.environ.get("TIDRA_COCOTB_BUILD", ROOT / "build" / "cocotb"))

# BENCHES
# Each entry is a top level, its test module and the cases that module must log.
BENCHES = [
    ("tidra_ctrl", "test_closed_loop",
     ["cold_start_calibrated_150", "cold_start_fallback_150", "cold_start_calibrated_147",
      "cold_start_calibrated_153", "cold_start_fallback_147", "cold_start_fallback_153", "calibration_fails",
      "calibration_low",
      "range_bottom_inside", "range_bottom_beyond", "range_top_inside", "range_top_beyond", "band_top_targets",
      "unlock_relock",
      "preset_start", "drift_handover", "handover_loss", "reference_stop"]),
    ("pi_filter", "test_filter_copy", ["filter_copy_bit_true"]),
]


def check_parameters(path):
    """The corner's parameter file must exist and parse into Parameters; defaults never stand in."""
    from tidra import model
    if not path:
        raise ValueError("TIDRA_MODEL_PARAMS is not set")
    model.Parameters.from_json(Path(path))


def failed_tests(results_xml):
    """Names of the tests that a results file marks as failed or errored; a missing or broken file raises."""
    tree = ElementTree.parse(results_xml)
    cases = list(tree.iter("testcase"))
    if not cases:
        raise ValueError(f"{results_xml} lists no test")
    return [case.get("name") for case in cases
            if case.find("failure") is not None or case.find("error") is not None]


def read_records(path):
    """Case lines logged by the tests, keyed by case name."""
    records = {}
    if Path(path).exists():
        for line in Path(path).read_text().splitlines():
            entry = json.loads(line)
            records[entry.pop("case")] = entry
    return records


def worst(values):
    """Largest of the figures, or None when any of them is missing."""
    if not values or any(value is None for value in values):
        return None
    return max(values)


def summarise(records, expected, crashed):
    """Results of one run: each expected case, the failure count and the worst figures."""
    results = {"failures": 0, "lock_us": None, "lock_fallback_us": None, "handover_error_ps": None, "cases": {}}
    for case in expected:
        results["cases"][case] = records.get(case, {"passed": False, "reason": "no result logged"})
    # A test that the simulator marks as failed fails whatever it logged.
    for name in crashed:
        case = name.split(".")[-1]
        if case in results["cases"]:
            results["cases"][case] = {**results["cases"][case], "passed": False}
    results["failures"] = sum(not entry["passed"] for entry in results["cases"].values())
    results["failures"] += sum(name.split(".")[-1] not in expected for name in crashed)
    results["crashed_tests"] = list(crashed)
    cases = results["cases"]
    results["lock_us"] = worst([entry.get("lock_us") for name, entry in cases.items()
                                if name.startswith("cold_start_calibrated")])
    results["lock_fallback_us"] = worst([entry.get("lock_us") for name, entry in cases.items()
                                         if name.startswith("cold_start_fallback")])
    if "drift_handover" in cases:
        results["handover_error_ps"] = cases["drift_handover"].get("handover_error_ps")
    return results


def simulate(params_path, records_path):
    """Builds and runs each bench in Icarus; returns the names of tests that failed or could not run."""
    from cocotb_tools.runner import get_runner
    environment = {"TIDRA_MODEL_PARAMS": str(Path(params_path).resolve()), "TIDRA_COCOTB_RECORDS": str(records_path)}
    # The runner hands its own sys.path to the simulator as PYTHONPATH.
    sys.path[:0] = [str(HERE), str(ROOT)]
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    runner = get_runner("icarus")
    crashed = []
    for top, module, _ in BENCHES:
        build_dir = BUILD / top
        try:
            runner.build(sources=sources, hdl_toplevel=top, build_dir=build_dir, always=True,
                         timescale=("1ns", "1ps"), log_file=build_dir / "build.log")
            xml = runner.test(hdl_toplevel=top, test_module=module, build_dir=build_dir, test_dir=HERE,
                              extra_env=environment, results_xml=str(build_dir / "results.xml"),
                              log_file=build_dir / "test.log")
            crashed += [f"{module}.{name}" for name in failed_tests(xml)]
        except Exception as error:  # a bench that cannot build or run counts as failed
            crashed.append(f"{module}: {type(error).__name__}: {error}")
    return crashed


def main():
    params_path = os.environ.get("TIDRA_MODEL_PARAMS")
    results_path = os.environ.get("TIDRA_COCOTB_RESULTS")
    if not results_path:
        print("error: TIDRA_COCOTB_RESULTS is not set", file=sys.stderr)
        return 2
    expected = [case for _, _, cases in BENCHES for case in cases]
    try:
        check_parameters(params_path)
    except (OSError, ValueError, TypeError) as error:
        results = summarise({}, expected, [])
        results["cases"]["parameters"] = {"passed": False, "reason": f"{params_path}: {error}"}
        results["failures"] += 1
    else:
        BUILD.mkdir(parents=True, exist_ok=True)
        records_path = BUILD / "records.jsonl"
        records_path.unlink(missing_ok=True)
        crashed = simulate(params_path, records_path)
        results = summarise(read_records(records_path), expected, crashed)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    results["cpu_s"] = round(usage.ru_utime + usage.ru_stime, 1)

    # The lines below are for people. They hold no "name = value" pair, so that a
    # bench which passes them on prints no stray figure.
    Path(results_path).write_text(json.dumps(results, indent=1) + "\n")
    for case, entry in results["cases"].items():
        print(f"{case}: {'pass' if entry['passed'] else 'FAIL'}")
    for name in results["crashed_tests"]:
        print(f"crashed: {name}")
    print(f"cocotb: {results['failures']} failures, {results['cpu_s']} s of CPU, results in {results_path}")
    return 0 if results["failures"] == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
