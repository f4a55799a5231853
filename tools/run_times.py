import os
import sys
from pathlib import Path


def run_seconds(run_folder):
    """Wall time of one single-threaded run, from its deck's and its log's modification times."""
    deck = run_folder / "run.sp"
    log = run_folder / "run.log"
    if not deck.is_file() or not log.is_file():
        return None
    return max(0.0, log.stat().st_mtime - deck.stat().st_mtime)


def bench_times(spec_folder):
    """Per bench: number of runs, their summed seconds and the longest run."""
    spec_folder = Path(spec_folder)
    if not spec_folder.is_dir():
        raise FileNotFoundError(f"{spec_folder}: no such folder")
    table = {}
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        seconds = [run_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        seconds = [value for value in seconds if value is not None]
        if seconds:
            table[bench.name] = (len(seconds), sum(seconds), max(seconds))
    return table


def main(spec_folder):
    table = bench_times(spec_folder)
    if not table:
        raise FileNotFoundError(f"{spec_folder}: no bench runs")
    print("| Bench | Runs | Wall minutes, summed | Longest run, minutes |")
    print("|---|---|---|---|")
    for bench, (runs, total, longest) in table.items():
        print(f"| {bench} | {runs} | {total / 60:.1f} | {longest / 60:.1f} |")
    print(f"| all | {sum(row[0] for row in table.values())} | {sum(row[1] for row in table.values()) / 60:.1f} | |")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "signoff", "adc", "spec"))
    except FileNotFoundError as error:
        print(f"run times: {error}", file=sys.stderr)
        sys.exit(1)
