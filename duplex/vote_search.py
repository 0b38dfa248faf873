import argparse
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "rtl/delay_loop.sv", ROOT / "tb/delay_search_tb.sv")
TOP = "delay_search_tb"
CODES = 64
CYCLE_LIMIT = 200         # word cycles from start: eight steps of 16, and room
OUTPUTS = ("code", "pass", "reason", "cycles")
LINE = re.compile(r"^([a-z]+) = (\S+)$")


class SearchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Search:
    code: int
    passed: bool
    reason: int           # 0 no edge seen, 1 check failed; only read when the search fails
    cycles: int


# VOTE TABLES

def levels(votes):
    """The votes of codes 0 to 63 as a list of 0 and 1.

    votes is a sequence of numbers or a text of 64 digits, code 0 first; white space
    in the text is ignored, so one level a line reads the same.
    """
    if isinstance(votes, str):
        text = "".join(votes.split())
        wrong = sorted(set(text) - set("01"))
        if wrong:
            raise SearchError(f"a vote table holds only 0 and 1, not {', '.join(map(repr, wrong))}")
        values = [int(digit) for digit in text]
    else:
        values = []
        for code, value in enumerate(votes):
            if isinstance(value, (bool, np.bool_)) or value not in (0, 1):
                raise SearchError(f"the vote of code {code} is {value!r}, not 0 or 1")
            values.append(int(value))
    if len(values) != CODES:
        raise SearchError(f"a vote table has {CODES} levels, this one {len(values)}")
    return values


def read_votes(path):
    try:
        return levels(Path(path).read_text())
    except OSError as error:
        raise SearchError(f"no vote table: {error}") from None


# SEARCH IN ICARUS

def search(votes, folder, limit=CYCLE_LIMIT):
    """The code and pass flag that rtl/delay_loop.sv returns on the votes.

    The table is written to folder, where the testbench is compiled and run.
    """
    table = levels(votes)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "votes.txt").write_text("\n".join(str(level) for level in table) + "\n")
    return run_testbench(folder, limit)


def run_testbench(folder, limit=CYCLE_LIMIT):
    """Compile and run the testbench on the votes.txt that folder holds."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SearchError(f"Icarus Verilog ({tool}) is not on PATH")
    folder = Path(folder)
    build = [("iverilog", "-g2012", "-s", TOP, "-o", "search.vvp", *map(str, SOURCES)), "compile.log"]
    run = [("vvp", "-n", "search.vvp", "+votes=votes.txt", f"+limit={int(limit)}"), "search.log"]
    for command, log in (build, run):
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        (folder / log).write_text(result.stdout)
        if result.returncode != 0:
            raise SearchError(f"{command[0]} exited {result.returncode}, see {folder / log}")
    return parse(result.stdout, folder / "search.log")


def parse(text, where="the search"):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    for line in lines:
        if line.startswith("error:"):
            raise SearchError(f"{line.removeprefix('error:').strip()} ({where})")
    found = {}
    for line in lines:
        match = LINE.match(line)
        if match is None or match.group(1) not in OUTPUTS:
            raise SearchError(f"unparsed line {line!r} ({where})")
        name, value = match.groups()
        if not value.isdigit():
            raise SearchError(f"{name} is unknown: {value} ({where})")
        if name in found:
            raise SearchError(f"{name} printed twice ({where})")
        found[name] = int(value)
    missing = [name for name in OUTPUTS if name not in found]
    if missing:
        raise SearchError(f"no {', '.join(missing)} ({where})")
    if found["code"] >= CODES or max(found[name] for name in ("pass", "reason")) > 1:
        raise SearchError(f"outputs out of range: {found} ({where})")
    return Search(found["code"], bool(found["pass"]), found["reason"], found["cycles"])


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="delay_loop's search in Icarus on a table of 64 edge votes")
    parser.add_argument("votes", help="a file of 64 levels, or the 64 digits themselves, code 0 first")
    parser.add_argument("--folder", type=Path, default=Path("build/vote_search"), help="run folder")
    args = parser.parse_args(argv)
    try:
        table = levels(args.votes) if set(args.votes) <= set("01") else read_votes(args.votes)
        found = search(table, args.folder)
    except SearchError as error:
        print(f"vote_search: {error}", file=sys.stderr)
        return 1
    print(f"vote_search_code = {found.code}")
    print(f"vote_search_pass = {int(found.passed)}")
    if not found.passed:
        print(f"vote_search_reason = {found.reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
