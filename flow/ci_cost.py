"""What a form of the flow costs: the steps make ran (run/<mode>/times.csv, written by flow/timed.tcl,
one line per step: label, wall seconds, ok/fail), the newest run of each step, summed. Every step is
one thread (one ngspice, Magic or KLayout process), so the sum is the CPU the form takes, and CI's
smallest machine (two cores) needs at least half of it as wall time (issue 22: the brief's CI ends
within 60 minutes). .ci/run prints it; tests/test_ci_cost.py holds the short form's sum to
ci_steps_cpu (spec/limits.csv).
   python3 flow/ci_cost.py run/ci/times.csv      -> one line: steps, CPU, two-core estimate, largest steps"""
import csv
import sys


def step_seconds(path):
    """{step label: seconds} of a times file, the newest line of each step (a re-run replaces it)."""
    out = {}
    with open(path, newline="") as f:
        for label, sec, _ in csv.reader(f):
            out[label] = float(sec)
    return out


def total(path):
    return sum(step_seconds(path).values())


def summary(path, n=5):
    s = step_seconds(path)
    big = sorted(s.items(), key=lambda kv: -kv[1])[:n]
    tot = sum(s.values())
    return (f"{len(s)} steps, {tot / 60:.1f} CPU-min (two cores: at least {tot / 120:.1f} min); largest: "
            + ", ".join(f"{k} {v:.0f} s" for k, v in big))


if __name__ == "__main__":
    print(summary(sys.argv[1]))
