import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from duplex import spice

CORNERS = ("tt", "ss_hot", "ff_cold")
TRIM_STEPS = 63
END_STOPS = (0, 63)

# FIGURES READ
# Each bench figure by the name it is printed under, with its scale to the parameter
# file's unit (V or ps). The readers below take every name from these two tables.
OFFSET = {
    "residue": ("offset_mv", 1e-3),
    "code_n": ("trim_n_code", 1.0),
    "code_p": ("trim_p_code", 1.0),
}
OFFSET_COUNTS = {"residue": 12, "code_n": 4, "code_p": 4}    # each sample
SLICER = {
    "reach_n": ("slicer", "trim_n_reach_mv", 1e-3),
    "reach_p": ("slicer", "trim_p_reach_mv", 1e-3),
    "noise": ("slicer", "input_noise_mv", 1e-3),
    "aperture": ("slicer", "aperture_ps", 1.0),
}
SLICER_COUNTS = {"reach_n": 2, "reach_p": 2}    # code 32 to 0 and to 63

OFFSET_COMMAND = "signoff sim signoff/duplex.toml offset --corner {corner} --samples {samples}"
SLICER_COMMAND = "signoff sim signoff/duplex.toml {bench} --corner {corner}"
SAMPLE_HEADER = re.compile(r"^\* (\S+) sample (\d+)\s*$")
DECK_HEADER = re.compile(r"^\* \S+ at ([^,\s]+),")
FAILURE = re.compile(r"^\s*(error|offset:|traceback)", re.I)

ABOUT = {
    "slicers.residue_sigma": ("root mean square of every offset_mv of the offset bench (both levels and "
                              "mid-rail of each slicer and sample), which prints magnitudes, so this is the "
                              "sigma of a residue centred on zero"),
    "slicers.residue_worst": "largest offset_mv of the offset bench over its slicers, levels and samples",
    "slicers.offset_sigma_n": ("sample standard deviation of the offset bench's final trim_n codes over its "
                               "slicers and samples, times the NMOS trim's mean step from the slicer bench "
                               "(its reach from code 32 to codes 0 and 63, over 63 steps)"),
    "slicers.offset_sigma_p": "as offset_sigma_n, for trim_p and the PMOS trim's reach",
    "slicers.noise_rms": "the slicer bench's input-referred noise, largest printed value",
    "timing.aperture_ps": ("the slicer bench's sampling instant against the edge slicer's, largest "
                           "magnitude over the printed common modes"),
}


class MeasuredError(ValueError):
    pass


# LOG READING

def read_figures(text, names, where):
    """Every value printed under the given names, in order.

    A line that names one of them but holds no finite number, or a failure line, fails.
    """
    found = {name: [] for name in names}
    for line in text.splitlines():
        if FAILURE.match(line):
            raise MeasuredError(f"{where}: '{line.strip()}'")
        head = line.split("=", 1)
        if len(head) != 2 or head[0].strip() not in found:
            continue
        match = spice.FIGURE.match(line)
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MeasuredError(f"{where}: unparsed line '{line.strip()}'")
        found[head[0].strip()].append(value)
    return found


def read_text(path):
    if not path.is_file():
        raise MeasuredError(f"{path}: missing")
    return path.read_text()


# OFFSET BENCH

def sample_folders(out, corner):
    """Sample number and folder of every mismatch run of the offset bench at the corner."""
    samples = {}
    for header in sorted(Path(out).glob("**/spec/offset/*/header.spice")):
        lines = read_text(header).splitlines()
        match = SAMPLE_HEADER.match(lines[0]) if lines else None
        if not match:
            continue
        if match.group(1) != corner:
            raise MeasuredError(f"{header}: a run at {match.group(1)}, not {corner}")
        samples[int(match.group(2))] = header.parent
    return samples


def offset_sample(folder):
    """Figures of one sample, each count checked, codes whole and inside the trim's range."""
    names = {key: name for key, (name, _) in OFFSET.items()}
    found = read_figures(read_text(folder / "command.log"), names.values(), folder / "command.log")
    sample = {}
    for key, name in names.items():
        values = found[name]
        if len(values) != OFFSET_COUNTS[key]:
            raise MeasuredError(f"{folder}: {len(values)} values of {name}, not {OFFSET_COUNTS[key]}")
        sample[key] = np.array(values) * OFFSET[key][1]
    if np.any(sample["residue"] < 0):
        raise MeasuredError(f"{folder}: a negative {names['residue']}")
    for key in ("code_n", "code_p"):
        codes = sample[key]
        if np.any(codes != np.round(codes)) or np.any(codes < 0) or np.any(codes > TRIM_STEPS):
            raise MeasuredError(f"{folder}: {names[key]} outside the codes 0 to {TRIM_STEPS}")
    return sample


def offset_figures(out, corner, samples):
    """Residues and final codes of every sample of one corner's offset run, pooled."""
    folders = sample_folders(out, corner)
    if sorted(folders) != list(range(1, samples + 1)):
        raise MeasuredError(f"{out}: offset samples {sorted(folders) or 'none'} at {corner}, "
                            f"not 1 to {samples}")
    pooled = {key: [] for key in OFFSET}
    for number in sorted(folders):
        for key, values in offset_sample(folders[number]).items():
            pooled[key].append(values)
    return {key: np.concatenate(values) for key, values in pooled.items()}


# SLICER BENCHES

def bench_folder(out, bench, corner):
    """The one run folder of a deck bench at the corner, its deck's title checked."""
    folders = [log.parent for log in Path(out).glob(f"**/spec/{bench}/*/run.log")]
    if len(folders) != 1:
        raise MeasuredError(f"{out}: {len(folders)} runs of bench {bench}, expected one")
    folder = folders[0]
    lines = read_text(folder / "run.sp").splitlines()
    match = DECK_HEADER.match(lines[0]) if lines else None
    if not match or match.group(1) != corner:
        raise MeasuredError(f"{folder / 'run.sp'}: not a run at {corner}")
    return folder


def slicer_figures(outs, corner):
    """Every figure of SLICER from the deck's log and its post script's, at one corner.

    outs maps each bench to its output folder.
    """
    found = {}
    for key, (bench, name, scale) in SLICER.items():
        folder = bench_folder(outs[bench], bench, corner)
        text = read_text(folder / "run.log")
        if (folder / "post.log").is_file():
            text += "\n" + read_text(folder / "post.log")
        values = read_figures(text, [name], folder)[name]
        count = SLICER_COUNTS.get(key)
        if not values or count and len(values) != count:
            raise MeasuredError(f"{folder}: {len(values)} values of {name}, expected {count or 'some'}")
        found[key] = np.array(values) * scale
    return found


def slicer_benches():
    return sorted({bench for bench, _, _ in SLICER.values()})


# FIGURES

def trim_step(reach):
    """Mean threshold step of one trim from its reach both ways of code 32."""
    step = float(np.sum(reach)) / TRIM_STEPS
    if step <= 0:
        raise MeasuredError("a trim with no reach")
    return step


def offset_sigma(codes, step):
    """Untrimmed offset sigma from the spread of final codes, or the reason it can't be given.

    A code at an end stop hides how far its offset lies beyond the trim's reach, so
    the spread would read low.
    """
    stops = int(np.isin(codes, END_STOPS).sum())
    if stops:
        return None, f"{stops} of {codes.size} final codes at an end stop, so their spread reads low"
    if codes.size < 2:
        return None, "fewer than two final codes"
    return float(np.std(codes, ddof=1)) * step, None


def corner_figures(offset, slicer):
    """Parameter file keys and their values at one corner, and those left out with a reason."""
    values, left_out = {}, {}
    residue = offset["residue"]
    values["slicers.residue_sigma"] = float(np.sqrt(np.mean(residue ** 2)))
    values["slicers.residue_worst"] = float(np.max(residue))
    for pair in ("n", "p"):
        sigma, reason = offset_sigma(offset[f"code_{pair}"], trim_step(slicer[f"reach_{pair}"]))
        if reason:
            left_out[f"slicers.offset_sigma_{pair}"] = reason
        else:
            values[f"slicers.offset_sigma_{pair}"] = sigma
    values["slicers.noise_rms"] = float(np.max(slicer["noise"]))
    values["timing.aperture_ps"] = float(np.max(np.abs(slicer["aperture"])))
    return values, left_out


def runs_of(key, corner, commit, samples):
    offset_run = {"command": OFFSET_COMMAND.format(corner=corner, samples=samples),
                  "corner": corner, "commit": commit, "samples": samples}
    slicer_runs = [{"command": SLICER_COMMAND.format(bench=bench, corner=corner),
                    "corner": corner, "commit": commit, "samples": 0} for bench in slicer_benches()]
    if key.startswith("slicers.residue"):
        return [offset_run]
    if key.startswith("slicers.offset_sigma"):
        return [offset_run] + slicer_runs
    return slicer_runs


def table(root, commit, samples, corners=CORNERS):
    """The file's contents and the errors of the corners that could not be read.

    root holds one output folder a bench and corner, named BENCH_CORNER.
    """
    data = {
        "generated": ("by `make slicer-measured` (python3 -m duplex.slicer_measured) from offset and "
                      "slicer bench runs; do not edit"),
        "about": ABOUT,
        "corners": {},
        "left_out": {},
    }
    errors = []
    for corner in corners:
        try:
            offset = offset_figures(Path(root) / f"offset_{corner}", corner, samples)
            slicer = slicer_figures({bench: Path(root) / f"{bench}_{corner}" for bench in slicer_benches()}, corner)
            values, left_out = corner_figures(offset, slicer)
        except (OSError, MeasuredError) as error:
            errors.append(f"{corner}: {error}")
            continue
        data["corners"][corner] = {key: {"value": value, "runs": runs_of(key, corner, commit, samples)}
                                   for key, value in values.items()}
        if left_out:
            data["left_out"][corner] = left_out
    return data, errors


def main(argv=None):
    parser = argparse.ArgumentParser(description="measured slicer figures for the model from offset and slicer runs")
    parser.add_argument("root", nargs="?", help="folder of the runs, one BENCH_CORNER folder each")
    parser.add_argument("json", nargs="?", help="file to write")
    parser.add_argument("--commit", help="the commit the runs were made on")
    parser.add_argument("--samples", type=int, default=30, help="mismatch samples of each offset run")
    parser.add_argument("--benches", action="store_true", help="print the slicer benches that are read, and stop")
    args = parser.parse_args(argv)
    if args.benches:
        print(" ".join(slicer_benches()))
        return 0
    if not (args.root and args.json and args.commit):
        parser.error("root, json and --commit are needed")

    data, errors = table(args.root, args.commit, args.samples)
    for error in errors:
        print(f"error: {error}")
    if not data["corners"]:
        return 1
    Path(args.json).parent.mkdir(parents=True, exist_ok=True)
    Path(args.json).write_text(json.dumps(data, indent=1) + "\n")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
