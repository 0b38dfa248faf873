import argparse
import json
import shutil
import sys
import tempfile
from pathlib import Path

from tb.run import BUILD, FULL_WIRES, CannotRun, build_at, run_case

CODES = ("zqp_code", "zqn_code", "zqt_code", "delay_code")
NOT_TRAINED = 3             # exit when the link ran and did not train; 2 when it could not run


def main(argv=None):
    parser = argparse.ArgumentParser(description="train one link of two phy_ctrl ends on a corner's model")
    parser.add_argument("params", help="the corner's parameter file (JSON from the block benches)")
    parser.add_argument("--out", help="write the trained codes here as JSON")
    parser.add_argument("--trace", help="write the codes against time here as JSON")
    arguments = parser.parse_args(argv)

    params = Path(arguments.params).resolve()
    if not params.is_file():
        print(f"train: no parameter file {params}", file=sys.stderr)
        return 2

    # Each call gets its own build and run folder, so the corners and the
    # benches that call this can run at once.
    BUILD.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"train_{params.stem}_", dir=BUILD))
    try:
        build_at(FULL_WIRES, folder / "build", always=True)
        failed, result = run_case("train_link", FULL_WIRES, {"TB_PARAMS": str(params)},
                                  build_dir=folder / "build", directory=folder / "run")
    except CannotRun as error:
        print(f"train: {error}", file=sys.stderr)
        return 2
    if failed:
        # a case stopped by an exception has not judged the link
        stopped = any(miss.startswith("stopped by an exception") for miss in result["misses"])
        print(f"train: the link {'could not be run' if stopped else 'did not train'}: " + "; ".join(result["misses"]),
              file=sys.stderr)
        return 2 if stopped else NOT_TRAINED

    figures = result["figures"]
    ends = {}
    for name in ("a", "b"):
        codes = figures[f"codes_{name}"]
        ends[name] = {key: codes[key] for key in CODES}
        ends[name]["trim_n"] = codes["trim_n"]
        ends[name]["trim_p"] = codes["trim_p"]
        ends[name]["train_us"] = figures[f"train_us_{name}"]
    train_us = max(end["train_us"] for end in ends.values())

    for name, end in ends.items():
        for key in CODES:
            print(f"{name}_{key} = {end[key]}")
        for pair in ("trim_n", "trim_p"):
            for slicer, code in enumerate(end[pair]):
                print(f"{name}_{pair}_{slicer} = {code}")
        print(f"{name}_train_us = {end['train_us']}")
    print(f"train_us = {train_us}")

    if arguments.out:
        with open(arguments.out, "w") as handle:
            json.dump({"params": str(params), "wires": FULL_WIRES, "train_us": train_us,
                       "trims_of": "wire 0, slicers 0 to 3", "ends": ends}, handle, indent=1)
            handle.write("\n")
    if arguments.trace:
        with open(arguments.trace, "w") as handle:
            parameters = json.loads(params.read_text())
            json.dump({"params": str(params), "corner": parameters.get("corner", params.stem),
                       "source": parameters.get("source"), "trace": figures["trace"]}, handle)
    shutil.rmtree(folder, ignore_errors=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
