import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from duplex import slicer, spice

CORNERS = ("tt", "ss_hot", "ff_cold")
SLICERS = 4
TRIM_CODES = 64
END_STOPS = (0, TRIM_CODES - 1)

# FIGURES READ
# Each bench figure by the name it is printed under, with its scale to the parameter
# file's unit (V or ps). The readers below take every name from these tables.
OFFSET = {
    "residue": ("offset_mv", 1e-3),
    "code_n": ("trim_n_code", 1.0),
    "code_p": ("trim_p_code", 1.0),
}
# each sample: both resting levels and mid-rail of every slicer, and its two final codes
OFFSET_COUNTS = {"residue": 3 * SLICERS, "code_n": SLICERS, "code_p": SLICERS}
DECKS = {
    "noise": ("slicer_cap", "noise_rms_v", 1.0),
    "aperture": ("slicer", "aperture_ps", 1.0),
}
DECK_COUNTS = {"noise": len(slicer.NOISE_MODES), "aperture": 1}
THRESHOLDS = {"code_n": "threshold_n", "code_p": "threshold_p"}

OFFSET_COMMAND = "signoff sim signoff/duplex.toml offset --corner {corner} --samples {samples}"
DECK_COMMAND = "signoff sim signoff/duplex.toml {bench} --corner {corner}"
PARAMS_COMMAND = "make model-params"
SAMPLE_HEADER = re.compile(r"^\* (\S+) sample (\d+)\s*$")
DECK_HEADER = re.compile(r"^\* \S+ at ([^,\s]+),")
FAILURE = re.compile(r"^\s*(error|offset:|traceback)", re.I)

ABOUT = {
    "slicers.residue_sigma": ("root mean square of every offset_mv of the offset bench (both levels and "
                              "mid-rail of each slicer and sample), which prints magnitudes, so this is the "
                              "sigma of a residue centred on zero"),
    "slicers.residue_worst": "largest offset_mv of the offset bench over its slicers, levels and samples",
    "slicers.offset_sigma_n": ("sample standard deviation, over the offset bench's slicers and samples, of the "
                               "threshold that the corner's parameter file gives each final trim_n code, which "
                               "is minus the untrimmed offset that the code cancels"),
    "slicers.offset_sigma_p": "as offset_sigma_n, for trim_p and its threshold table",
    "slicers.noise_rms": "largest noise_rms_v of the slicer_cap bench over its three common modes",
    "timing.aperture_ps": ("aperture_ps of the slicer bench, the largest distance of a data slicer's "
                           "sampling instant at 0.25 and 0.95 V from the edge slicer's"),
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


def first_line(path):
    lines = read_text(path).splitlines()
    return lines[0] if lines else ""


# RUN FOLDERS

def find_runs(folders):
    """Offset samples and deck runs under signoff sim output folders, by corner.

    Returns ({corner: {sample: folder}}, {(bench, corner): [folder, ...]}). Each run's
    corner is read from its own header, never from a folder name.
    """
    samples, decks = {}, {}
    for out in map(Path, folders):
        if not out.is_dir():
            raise MeasuredError(f"{out}: no such folder")
        for header in sorted(out.glob("**/spec/offset/*/header.spice")):
            match = SAMPLE_HEADER.match(first_line(header))
            if not match:
                raise MeasuredError(f"{header}: not a mismatch sample's header")
            corner, number = match.group(1), int(match.group(2))
            if number in samples.setdefault(corner, {}):
                raise MeasuredError(f"{header}: sample {number} at {corner} is also in {samples[corner][number]}")
            samples[corner][number] = header.parent
        for bench in sorted({bench for bench, _, _ in DECKS.values()}):
            for deck in sorted(out.glob(f"**/spec/{bench}/*/run.sp")):
                match = DECK_HEADER.match(first_line(deck))
                if not match:
                    raise MeasuredError(f"{deck}: no corner in its title line")
                decks.setdefault((bench, match.group(1)), []).append(deck.parent)
    return samples, decks


# OFFSET BENCH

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
    for key in THRESHOLDS:
        codes = sample[key]
        if np.any(codes != np.round(codes)) or np.any(codes < 0) or np.any(codes >= TRIM_CODES):
            raise MeasuredError(f"{folder}: {names[key]} outside the codes 0 to {TRIM_CODES - 1}")
        sample[key] = codes.astype(int)
    return sample


def offset_figures(folders, corner, samples):
    """Residues and final codes of every sample of one corner, each code array slicer by slicer."""
    if sorted(folders) != list(range(1, samples + 1)):
        raise MeasuredError(f"offset samples {sorted(folders) or 'none'} at {corner}, not 1 to {samples}")
    pooled = {key: [] for key in OFFSET}
    for number in sorted(folders):
        for key, values in offset_sample(folders[number]).items():
            pooled[key].append(values)
    return {"residue": np.concatenate(pooled["residue"]),
            **{key: np.array(pooled[key]) for key in THRESHOLDS}}


# SLICER DECKS

def deck_figures(decks, corner):
    """Every figure of DECKS from its run's deck log and post script log, at one corner."""
    found = {}
    for key, (bench, name, scale) in DECKS.items():
        folders = decks.get((bench, corner), [])
        if len(folders) != 1:
            raise MeasuredError(f"{len(folders)} runs of bench {bench} at {corner}, expected one")
        folder = folders[0]
        text = read_text(folder / "run.log")
        if (folder / "post.log").is_file():
            text += "\n" + read_text(folder / "post.log")
        values = read_figures(text, [name], folder)[name]
        if len(values) != DECK_COUNTS[key]:
            raise MeasuredError(f"{folder}: {len(values)} values of {name}, not {DECK_COUNTS[key]}")
        values = np.array(values) * scale
        if np.any(values < 0):
            raise MeasuredError(f"{folder}: a negative {name}")
        found[key] = values
    return found


# PARAMETER FILE

def threshold_tables(path, corner):
    """The slicers' threshold tables of one corner's parameter file, each checked never to fall."""
    try:
        data = json.loads(read_text(path))
        if data["corner"] != corner:
            raise MeasuredError(f"{path}: a file of {data['corner']}, not {corner}")
        tables = {key: np.array(data["slicers"][name], dtype=float) for key, name in THRESHOLDS.items()}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise MeasuredError(f"{path}: no threshold tables ({error})") from None
    for key, table in tables.items():
        name = THRESHOLDS[key]
        if table.shape != (SLICERS, TRIM_CODES) or not np.all(np.isfinite(table)):
            raise MeasuredError(f"{path}: {name} is not {SLICERS} tables of {TRIM_CODES} thresholds")
        if np.any(np.diff(table, axis=1) < 0) or np.any(table[:, -1] <= table[:, 0]):
            raise MeasuredError(f"{path}: {name} falls between codes")
    return tables


# FIGURES

def offset_sigma(codes, table):
    """Untrimmed offset sigma from the thresholds at the final codes, or the reason it can't be given.

    codes holds one row a sample and one column a slicer. A code at an end stop hides how
    far its offset lies beyond the trim's reach, so the spread would read low.
    """
    stops = int(np.isin(codes, END_STOPS).sum())
    if stops:
        return None, f"{stops} of {codes.size} final codes at an end stop, so their spread reads low"
    if codes.size < 2:
        return None, "fewer than two final codes"
    thresholds = table[np.arange(codes.shape[1]), codes]
    return float(np.std(thresholds, ddof=1)), None


def corner_figures(offset, decks, tables):
    """Parameter file keys and their values at one corner, and those left out with a reason."""
    values, left_out = {}, {}
    residue = offset["residue"]
    values["slicers.residue_sigma"] = float(np.sqrt(np.mean(residue ** 2)))
    values["slicers.residue_worst"] = float(np.max(residue))
    for key in THRESHOLDS:
        pair = key[-1]
        sigma, reason = offset_sigma(offset[key], tables[key])
        if reason:
            left_out[f"slicers.offset_sigma_{pair}"] = reason
        else:
            values[f"slicers.offset_sigma_{pair}"] = sigma
    values["slicers.noise_rms"] = float(np.max(decks["noise"]))
    values["timing.aperture_ps"] = float(np.max(decks["aperture"]))
    return values, left_out


def runs_of(key, corner, commit, samples, params):
    """The runs behind one value, params being the parameter file's name and commit."""
    offset_run = {"command": OFFSET_COMMAND.format(corner=corner, samples=samples),
                  "corner": corner, "commit": commit, "samples": samples}
    if key.startswith("slicers.residue"):
        return [offset_run]
    if key.startswith("slicers.offset_sigma"):
        return [offset_run, {"command": PARAMS_COMMAND, "corner": corner, "commit": params[1],
                             "file": params[0], "samples": 0}]
    bench = DECKS["noise" if key == "slicers.noise_rms" else "aperture"][0]
    return [{"command": DECK_COMMAND.format(bench=bench, corner=corner),
             "corner": corner, "commit": commit, "samples": 0}]


def table(folders, commit, samples, params_folder, params_commit, corners=CORNERS):
    """The file's contents and the errors of the corners that could not be read.

    folders are signoff sim output folders holding the offset runs with their samples and
    the slicer and slicer_cap runs, one a bench and corner, in any arrangement.
    """
    data = {
        "generated": ("by `make slicer-measured` (python3 -m duplex.slicer_measured) from offset, slicer "
                      "and slicer_cap runs and the parameter files' threshold tables; do not edit"),
        "about": ABOUT,
        "corners": {},
        "left_out": {},
    }
    try:
        samples_found, decks = find_runs(folders)
    except (OSError, MeasuredError) as error:
        return data, [f"runs: {error}"]
    errors = []
    strays = sorted((set(samples_found) | {corner for _, corner in decks}) - set(corners))
    if strays:
        errors.append(f"runs at {', '.join(strays)}, which the model has no parameter file for")
    for corner in corners:
        params = Path(params_folder) / f"{corner}.json"
        try:
            offset = offset_figures(samples_found.get(corner, {}), corner, samples)
            values, left_out = corner_figures(offset, deck_figures(decks, corner), threshold_tables(params, corner))
        except (OSError, MeasuredError) as error:
            errors.append(f"{corner}: {error}")
            continue
        named = (params.as_posix(), params_commit)
        data["corners"][corner] = {key: {"value": value, "runs": runs_of(key, corner, commit, samples, named)}
                                   for key, value in values.items()}
        if left_out:
            data["left_out"][corner] = left_out
    return data, errors


def main(argv=None):
    parser = argparse.ArgumentParser(description="measured slicer figures for the model from offset and slicer runs")
    parser.add_argument("json", nargs="?", help="file to write")
    parser.add_argument("runs", nargs="*", help="signoff sim --out folders of the offset, slicer and slicer_cap runs")
    parser.add_argument("--commit", help="the commit the runs were made on")
    parser.add_argument("--samples", type=int, default=30, help="mismatch samples of each offset run")
    parser.add_argument("--params", default="duplex/data", help="folder of the parameter files CORNER.json")
    parser.add_argument("--params-commit", help="the commit of the parameter files")
    parser.add_argument("--benches", action="store_true", help="print the deck benches that are read, and stop")
    args = parser.parse_args(argv)
    if args.benches:
        print(" ".join(sorted({bench for bench, _, _ in DECKS.values()})))
        return 0
    if not (args.json and args.runs and args.commit and args.params_commit):
        parser.error("json, run folders, --commit and --params-commit are needed")

    data, errors = table(args.runs, args.commit, args.samples, args.params, args.params_commit)
    for error in errors:
        print(f"error: {error}")
    if not data["corners"]:
        return 1
    Path(args.json).parent.mkdir(parents=True, exist_ok=True)
    Path(args.json).write_text(json.dumps(data, indent=1) + "\n")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
