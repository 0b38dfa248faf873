import numpy as np

PERIOD = 3.2e-9
READ = 1.3e-9
VDD = 1.2
PS = 1e-12
NS = 1e-9


def edge(t, start, width, low, high):
    return low + (high - low) * 0.5 * (1 + np.tanh((t - start) / (width / 2.2)))


def write_run(path, t, columns):
    names = list(columns)
    with open(path, "w") as out:
        out.write(" ".join(["time"] + names) + "\n")
        for i in range(t.size):
            out.write(" ".join(f"{value:.12e}" for value in [t[i]] + [columns[n][i] for n in names]) + "\n")


# SEARCH RUNS
# A trial is given word by word: (code_n, code_p, ref level, level) for a level word, or
# (code_n, code_p, ref level, centre, step time, rising) for a step word. Each word's stimulus
# is applied at the read of the word before, as the search deck does.

def search_run(trials, threshold, instant, first=7.0 * NS, dt=5 * PS, coded=()):
    """Waveforms of trials {index: (clock, words)} on slicers with the given threshold(trial, code_n,
    code_p, mode) and instant(trial, mode, rising), both relative to the edge."""
    count = max(len(words) for _, words in trials.values())
    t = np.arange(0, first + (count + 1) * PERIOD, dt)
    columns = {}
    for index, (clock, words) in trials.items():
        offset = 0.8 * NS * int(clock[-1])
        edges = first + offset + PERIOD * np.arange(-2, count)
        if f"v({clock})" not in columns:
            wave = np.zeros_like(t)
            for start in edges:
                wave += edge(t, start, 40 * PS, 0, VDD) - edge(t, start + 1.6 * NS, 40 * PS, 0, VDD)
            columns[f"v({clock})"] = wave
        pad = np.zeros_like(t)
        ref = np.zeros_like(t)
        code_n = np.zeros_like(t)
        code_p = np.zeros_like(t)
        q = np.zeros_like(t)
        plan = [words[0]] * 2 + list(words) + [words[-1]] * (count - len(words))
        for number, (start, word) in enumerate(zip(edges, plan)):
            applied = t >= (start - PERIOD + READ if number else 0)
            code_n[applied] = word[0]
            code_p[applied] = word[1]
            ref[applied] = word[2]
            if len(word) == 4:
                pad[applied] = word[2] + word[3]
                seen = word[3] > threshold(index, word[0], word[1], word[2])
            else:
                centre, step, rising = word[3:]
                low, high = (centre - 0.02, centre + 0.02) if rising else (centre + 0.02, centre - 0.02)
                pad[applied] = word[2] + low + (high - low) * np.clip((t[applied] - start - step) / (50 * PS) + 0.5, 0, 1)
                early = step < instant(index, word[2], rising)
                seen = early == rising
            q = np.where(t >= start + 150 * PS, VDD * float(seen), q)
        columns[f"v(q{index})"] = q
        columns[f"v(qb{index})"] = VDD - q
        columns[f"v(pad_s{index})"] = pad
        columns[f"v(ref_s{index})"] = ref
        if index in coded:
            columns[f"v(cn{index})"] = code_n
            columns[f"v(cp{index})"] = code_p
    return t, columns


def bisection(threshold, low=-0.016, high=0.016, steps=8):
    """Levels that a bisection tries against a known threshold."""
    levels = []
    for _ in range(steps):
        middle = (low + high) / 2
        levels.append(middle)
        low, high = (low, middle) if middle > threshold else (middle, high)
    return levels


def timing(instant, rising, low=-40 * PS, high=140 * PS, steps=10):
    times = []
    for _ in range(steps):
        middle = (low + high) / 2
        times.append(middle)
        low, high = (low, middle) if middle > instant else (middle, high)
    return times
