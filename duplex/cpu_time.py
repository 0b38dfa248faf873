import argparse
import json
import os
import re
import resource
import signal
import sys
import time
from dataclasses import dataclass
from pathlib import Path

TICK = os.sysconf("SC_CLK_TCK")
INTERVAL = 0.25                 # s between reads of /proc
LOOKS = 3                       # reads of a process outside build/signoff before it is left alone
SNAPSHOT_READS = 240            # reads between snapshots of the record while watching
CORNERS = ("tt", "ss_hot", "ff_cold")
SAMPLE = re.compile(r"^(.+)_sample_(\d+)$")


class CpuError(RuntimeError):
    pass


# PROCESSES

@dataclass
class Stat:
    pid: int
    start: int                  # ticks after boot; with pid, the process's identity
    parent: int
    own: int                    # utime + stime, ticks
    waited: int                 # cutime + cstime of the children it has waited for, ticks

    @property
    def key(self):
        return (self.pid, self.start)


def read_stat(proc, pid):
    """A process's stat line, or None once it has gone."""
    try:
        with open(f"{proc}/{pid}/stat", "rb") as handle:
            text = handle.read().decode(errors="replace")
    except (FileNotFoundError, ProcessLookupError):
        return None
    close = text.rfind(")")
    fields = text[close + 2:].split() if close > 0 else []
    try:
        return Stat(pid, int(fields[19]), int(fields[1]), int(fields[11]) + int(fields[12]),
                    int(fields[13]) + int(fields[14]))
    except (IndexError, ValueError):
        raise CpuError(f"unreadable {proc}/{pid}/stat: {text[:80]!r}") from None


@dataclass(frozen=True)
class Place:
    config: str
    fault: str                  # the fault whose rerun this is, or ""
    part: str                   # the bench, or the check's folder
    point: str                  # corner with its sample, as signoff names the run folder


def place_of(path, root):
    """Where under signoff's output folder a path lies, or None outside it."""
    try:
        parts = Path(path).relative_to(root).parts
    except ValueError:
        return None
    if not parts:
        return None
    config = parts[0]
    if len(parts) >= 4 and parts[1] == "spec":
        return Place(config, "", parts[2], parts[3])
    if len(parts) >= 3 and parts[1] == "faults":
        if len(parts) >= 7 and parts[3:5] == ("run", "spec"):
            return Place(config, parts[2], parts[5], parts[6])
        return Place(config, parts[2], "other", "")
    return Place(config, "", parts[1] if len(parts) > 1 else "other", "")


def split_point(point):
    """Corner and sample of a run folder's name."""
    match = SAMPLE.match(point)
    return (match.group(1), int(match.group(2))) if match else (point, None)


def locate(proc, pid, root):
    """Place of a process by its working folder, else by SIGNOFF_DIR in its environment."""
    try:
        folder = os.readlink(f"{proc}/{pid}/cwd")
    except OSError:
        return None
    found = place_of(folder, root)
    if found:
        return found
    try:
        with open(f"{proc}/{pid}/environ", "rb") as handle:
            environment = handle.read()
    except OSError:
        return None
    for item in environment.split(b"\0"):
        if item.startswith(b"SIGNOFF_DIR="):
            where = item[len(b"SIGNOFF_DIR="):].decode(errors="replace")
            return place_of(os.path.normpath(os.path.join(folder, where)), root)
    return None


# WATCHER

class Watcher:
    """CPU time of every process tree working under signoff's output folder.

    A tree's top is a process placed by its own folder or environment, and every
    process that it starts belongs to its place. The tree's CPU at a read is the top's
    own time, the time of the children it has waited for, and the same of its living
    children, read after their parents so that a child waited for between two of
    these reads is left out rather than counted twice. The largest figure of all reads
    is kept, with the first and last read at which the tree had a process. The unplaced
    parents of tops (signoff itself) are kept apart.
    """

    def __init__(self, root, proc="/proc", clock=time.monotonic):
        self.root = Path(os.path.realpath(root))
        self.proc = str(proc)
        self.clock = clock
        self.began = clock()
        self.moment = 0.0       # s from the watcher's start to the present read
        self.listed = set()
        self.alive = {}         # pid -> key of a followed process
        self.start_of = {}      # key -> start, for ordering
        self.place = {}         # key -> Place
        self.top = {}           # key -> key of its tree's top
        self.looks = {}         # key -> reads of an unplaced process
        self.trees = {}         # top key -> record
        self.launchers = {}     # key -> record
        self.reads = 0

    def scan(self):
        try:
            names = os.listdir(self.proc)
        except OSError as error:
            raise CpuError(f"can't list {self.proc}: {error}") from None
        pids = {int(name) for name in names if name.isdigit()}
        if not pids:
            raise CpuError(f"{self.proc} lists no process")
        self.moment = self.clock() - self.began

        # new processes, parents first
        new = [stat for stat in map(lambda pid: read_stat(self.proc, pid), pids - self.listed) if stat]
        for stat in sorted(new, key=lambda stat: (stat.start, stat.pid)):
            self._place(stat)
        for key in [key for key in self.looks if key not in self.place and key[0] in pids]:
            stat = read_stat(self.proc, key[0])
            if stat and stat.key == key:
                self._place(stat)
        self.listed = pids

        # followed processes, parents first, then each tree from its leaves up
        keys = sorted({*self.alive.values()}, key=lambda key: (self.start_of[key], key[0]))
        now = {}
        for key in keys:
            stat = read_stat(self.proc, key[0])
            if stat and stat.key == key:
                now[key] = stat
                continue
            if self.alive.get(key[0]) == key:
                del self.alive[key[0]]
            if stat:
                self._place(stat)
        totals = {}
        for key in reversed(keys):
            if key in now and key in self.place:
                self.trees[self.top[key]]["last_s"] = self.moment
                totals[key] = totals.get(key, 0) + now[key].own + now[key].waited
                parent = self.alive.get(now[key].parent)
                if parent in now and self.top.get(parent) == self.top[key] and parent != key:
                    totals[parent] = totals.get(parent, 0) + totals[key]
        for key, total in totals.items():
            if self.top[key] == key:
                self.trees[key]["ticks"] = max(self.trees[key]["ticks"], total)
        for key, record in self.launchers.items():
            if key in now:
                record["ticks"] = max(record["ticks"], now[key].own)
        self.reads += 1

    def _place(self, stat):
        key = stat.key
        parent = self.alive.get(stat.parent)
        if parent in self.place:
            self._follow(stat, self.place[parent], self.top[parent])
            self.trees[self.top[key]]["processes"] += 1
            return
        found = locate(self.proc, stat.pid, self.root)
        if found is None:
            self.looks[key] = self.looks.get(key, 0) + 1
            if self.looks[key] >= LOOKS:
                del self.looks[key]
            return
        self.looks.pop(key, None)
        self._follow(stat, found, key)
        self.trees[key] = {"place": found, "ticks": 0, "processes": 1, "command": command(self.proc, stat.pid),
                           "first_s": self.moment, "last_s": self.moment}
        launcher = read_stat(self.proc, stat.parent)
        if launcher and launcher.key not in self.launchers:
            self.launchers[launcher.key] = {"place": found, "ticks": 0, "command": command(self.proc, launcher.pid)}
            self.alive[launcher.pid] = launcher.key
            self.start_of[launcher.key] = launcher.start

    def _follow(self, stat, where, top):
        self.place[stat.key] = where
        self.top[stat.key] = top
        self.alive[stat.pid] = stat.key
        self.start_of[stat.key] = stat.start

    def record(self, complete, error=None):
        def seconds(ticks):
            return round(ticks / TICK, 2)

        return {
            "root": str(self.root),
            "interval_s": None,
            "reads": self.reads,
            "complete": complete,
            "error": error,
            "trees": [{**vars(tree["place"]), "cpu_s": seconds(tree["ticks"]), "processes": tree["processes"],
                       "command": tree["command"], "first_s": round(tree["first_s"], 1), "last_s": round(tree["last_s"], 1)}
                      for tree in self.trees.values()],
            "launchers": [{**vars(launcher["place"]), "cpu_s": seconds(launcher["ticks"]),
                           "command": launcher["command"]} for launcher in self.launchers.values()],
        }


def command(proc, pid):
    try:
        with open(f"{proc}/{pid}/cmdline", "rb") as handle:
            return handle.read().replace(b"\0", b" ").decode(errors="replace").strip()[:120]
    except OSError:
        return ""


def write_record(path, record):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".part")
    partial.write_text(json.dumps(record, indent=1) + "\n")
    partial.replace(path)


def watch(root, out, interval=INTERVAL, proc="/proc"):
    """Read /proc every interval until SIGTERM or SIGINT, then write the record."""
    watcher = Watcher(root, proc)
    stopped = []
    for number in (signal.SIGTERM, signal.SIGINT):
        signal.signal(number, lambda *_: stopped.append(True))
    began = time.monotonic()

    def finish(complete, error=None):
        record = watcher.record(complete, error)
        usage = resource.getrusage(resource.RUSAGE_SELF)
        record.update(interval_s=interval, wall_s=round(time.monotonic() - began, 1),
                      watcher_cpu_s=round(usage.ru_utime + usage.ru_stime, 2))
        write_record(out, record)

    try:
        watcher.scan()
        due = time.monotonic()
        while not stopped:
            due += interval
            time.sleep(max(0.0, due - time.monotonic()))
            watcher.scan()
            if watcher.reads % SNAPSHOT_READS == 0:
                finish(False)
        watcher.scan()
    except CpuError as error:
        finish(False, str(error))
        raise
    finish(True)


# TABLE

MARK = re.compile(r"^mark (\S+) (\d+)$")
TIMES = re.compile(r"^(\d+)m(\d+(?:[.,]\d+)?)s (\d+)m(\d+(?:[.,]\d+)?)s$")


def read_marks(text):
    """(label, seconds, children's CPU in s) for each mark of the shell's ledger.

    Each mark is a line 'mark LABEL SECONDS' and the two lines of bash's times, whose
    second line is the user and system time of the shell's finished children.
    """
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    marks = []
    for index in range(0, len(lines), 3):
        chunk = lines[index:index + 3]
        match = MARK.match(chunk[0])
        clocks = [TIMES.match(line) for line in chunk[1:]]
        if not match or len(clocks) != 2 or not all(clocks):
            raise CpuError(f"unreadable mark at line {index + 1} of the ledger: {chunk!r}")
        user, system = (60 * int(clocks[1].group(k)) + float(clocks[1].group(k + 1).replace(",", "."))
                        for k in (1, 3))
        marks.append((match.group(1), int(match.group(2)), user + system))
    if len(marks) < 2 or marks[0][0] != "start" or marks[-1][0] != "end":
        raise CpuError("the ledger must run from a start mark to an end mark")
    for before, after in zip(marks, marks[1:]):
        if after[1] < before[1] or after[2] < before[2] - 0.01:
            raise CpuError(f"the ledger runs backwards from {before[0]} to {after[0]}")
    return marks


def read_record(path):
    try:
        record = json.loads(Path(path).read_text())
    except OSError as error:
        raise CpuError(f"the watcher left no record: {error}") from None
    except json.JSONDecodeError as error:
        raise CpuError(f"{path}: {error}") from None
    if not isinstance(record, dict) or record.get("error"):
        raise CpuError(f"the watcher stopped: {record.get('error') if isinstance(record, dict) else 'no record'}")
    if record.get("complete") is not True:
        raise CpuError("the watcher's record is not complete: it was stopped before its last read")
    try:
        for tree in record["trees"] + record["launchers"]:
            for name in ("config", "fault", "part", "point"):
                if not isinstance(tree[name], str):
                    raise TypeError(name)
            if not tree["cpu_s"] >= 0:
                raise ValueError("cpu_s")
        for tree in record["trees"]:
            if not 0 <= tree["first_s"] <= tree["last_s"]:
                raise ValueError("first_s and last_s")
        for name in ("interval_s", "watcher_cpu_s", "reads"):
            if not record[name] >= 0:
                raise ValueError(name)
    except (KeyError, TypeError, ValueError) as error:
        raise CpuError(f"{path}: garbled record ({error})") from None
    return record


def bench_rows(record):
    """{(config, fault, part): {"corners": {corner: s}, "points": set, "processes": n, "first": s, "last": s}}."""
    rows = {}
    for tree in record["trees"]:
        corner, _ = split_point(tree["point"])
        row = rows.setdefault((tree["config"], tree["fault"], tree["part"]),
                              {"corners": {}, "points": set(), "processes": 0, "first": tree["first_s"],
                               "last": tree["last_s"]})
        row["corners"][corner or "-"] = row["corners"].get(corner or "-", 0.0) + tree["cpu_s"]
        row["points"].add(tree["point"])
        row["processes"] += tree["processes"]
        row["first"] = min(row["first"], tree["first_s"])
        row["last"] = max(row["last"], tree["last_s"])
    return rows


def read_runs(paths, marks):
    """(name, start s, end s, CPU s) of each configuration's run, in the order given.

    Each run's ledger is written by the subshell that runs it, so its children's CPU
    starts at zero, and its seconds count from CI's start like those of the main ledger.
    """
    runs = []
    for path in map(Path, paths):
        try:
            own = read_marks(path.read_text())
        except OSError as error:
            raise CpuError(f"no ledger for a sign-off run: {error}") from None
        except CpuError as error:
            raise CpuError(f"{path.name}: {error}") from None
        if len(own) != 2:
            raise CpuError(f"{path.name}: a run's ledger holds a start and an end mark only")
        if own[0][1] < marks[0][1] or own[1][1] > marks[-1][1]:
            raise CpuError(f"{path.name}: the run lies outside CI's own start and end")
        runs.append((path.name, own[0][1], own[1][1], own[1][2] - own[0][2]))
    if len({run[0] for run in runs}) < len(runs):
        raise CpuError("two ledgers of sign-off runs have one name")
    return runs


def format_table(record, marks, runs):
    """The table's lines."""
    rows = bench_rows(record)
    steps = {after[0]: (after[2] - before[2], after[1] - before[1]) for before, after in zip(marks, marks[1:])}
    configs = [run[0] for run in runs]
    # checks outside the benches (extraction, DRC, LVS) have no corner and show in the total only
    corners = list(CORNERS) + sorted({c for row in rows.values() for c in row["corners"]} - {*CORNERS, "-"})

    def order(key):
        config, fault, part = key
        check = rows[key]["points"] == {""}
        return (configs.index(config) if config in configs else len(configs), config, fault, check,
                -sum(rows[key]["corners"].values()), part)

    width = max([30] + [len(label(key)) for key in rows])
    lines = [f"{'bench':<{width}} {'runs':>5} " + " ".join(f"{c:>8}" for c in corners)
             + f" {'total':>9} {'from':>6} {'to':>6}"]
    summed = 0.0
    for key in sorted(rows, key=order):
        row = rows[key]
        cells = " ".join(f"{row['corners'][c]:>8.0f}" if c in row["corners"] else f"{'':>8}" for c in corners)
        total = sum(row["corners"].values())
        summed += total
        runs_of_row = len(row["points"] - {""})
        lines.append(f"{label(key):<{width}} {runs_of_row if runs_of_row else '':>5} {cells} {total:>9.0f} "
                     f"{row['first'] / 60:>6.1f} {row['last'] / 60:>6.1f}")

    launched = sum(launcher["cpu_s"] for launcher in record["launchers"])
    # the sign-off runs, and the watcher with them, start at the last mark before them
    began = max([mark[1] for mark in marks if mark[1] <= min([run[1] for run in runs] or [0])] or [marks[0][1]])
    lines += ["", f"{'benches, summed':<40} {summed:>9.0f} CPU-s",
              f"{'signoff processes themselves':<40} {launched:>9.0f} CPU-s"]
    for name, start, end, cpu in runs:
        lines.append(f"{'signoff run ' + name + ', whole':<40} {cpu:>9.0f} CPU-s {(end - start) / 60:>7.1f} min, "
                     f"minute {(start - began) / 60:.1f} to {(end - began) / 60:.1f}")
    if runs:
        lines.append(f"{'not seen by the watcher':<40} {sum(run[3] for run in runs) - summed - launched:>9.0f} CPU-s")
    for name, (cpu, wall) in steps.items():
        if name != "end":
            lines.append(f"{name.replace('_', ' ') + ', whole':<40} {cpu:>9.0f} CPU-s {wall / 60:>7.1f} min")
    lines.append(f"{'watcher':<40} {record['watcher_cpu_s']:>9.0f} CPU-s, {record['reads']} reads")
    total_cpu = marks[-1][2] - marks[0][2]
    total_wall = marks[-1][1] - marks[0][1]
    lines.append(f"{'CI total':<40} {total_cpu / 60:>9.1f} CPU-min {total_wall / 60:>7.1f} min")
    lines += ["", f"CPU is user plus system time. The watcher reads /proc every {record['interval_s']:g} s, so a bench "
              f"can lose up to {record['interval_s']:g} s of one core for each process that ends, and a process that "
              "starts and ends between two reads is lost whole unless a process of its bench waited for it. "
              "The whole of each step and of each sign-off run comes from bash's times, so the row 'not seen by "
              "the watcher' holds what the benches lost. From and to are the minutes of the first read that saw a "
              "run of the bench and of the last read that saw one alive. They and each sign-off run's minutes count "
              "from the start of the sign-off runs."]
    return lines


def label(key):
    config, fault, part = key
    return f"{config}, fault {fault}: {part}" if fault else f"{config}: {part}"


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU time of signoff's benches, read from /proc while CI runs")
    commands = parser.add_subparsers(dest="mode", required=True)
    watching = commands.add_parser("watch", help="read /proc until SIGTERM and write the record")
    watching.add_argument("root", help="signoff's output folder, build/signoff")
    watching.add_argument("out", help="the record to write (JSON)")
    watching.add_argument("--interval", type=float, default=INTERVAL, help="seconds between reads")
    watching.add_argument("--proc", default="/proc")
    tabling = commands.add_parser("table", help="print the table from a record and the shell's ledger")
    tabling.add_argument("record")
    tabling.add_argument("marks", help="CI's own ledger")
    tabling.add_argument("runs", nargs="+", help="the ledger of each sign-off run, named as its configuration")
    args = parser.parse_args(argv)
    try:
        if args.mode == "watch":
            if not args.interval > 0:
                raise CpuError("the interval must be positive")
            watch(args.root, args.out, args.interval, args.proc)
        else:
            marks = read_marks(Path(args.marks).read_text())
            runs = read_runs(args.runs, marks)
            print("\n".join(format_table(read_record(args.record), marks, runs)))
    except (CpuError, OSError) as error:
        print(f"cpu_time: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
