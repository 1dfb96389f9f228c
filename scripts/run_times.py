"""Run time of every bench run of a signoff run, from the first and last files written in its folder."""

import os
import sys


class RunTimeError(ValueError):
    pass


def run_folders(spec):
    """(bench, run, folder) for every folder under spec/BENCH that holds files, in name order."""
    if not os.path.isdir(spec):
        raise RunTimeError(f"there is no folder {spec}")
    found = []
    for bench in sorted(os.listdir(spec)):
        top = os.path.join(spec, bench)
        if not os.path.isdir(top):
            continue
        for folder, _, files in sorted(os.walk(top)):
            if files:
                found.append((bench, os.path.relpath(folder, top), folder))
    if not found:
        raise RunTimeError(f"{spec} holds no run folder")
    return found


def run_seconds(folder):
    """Seconds between the first and the last file written in one run folder."""
    times = [os.lstat(os.path.join(folder, name)).st_mtime for name in os.listdir(folder)
             if not os.path.isdir(os.path.join(folder, name))]
    if len(times) < 2:
        raise RunTimeError(f"{folder} holds fewer than two files")
    return max(times) - min(times)


def table(spec):
    rows = [(bench, run, run_seconds(folder)) for bench, run, folder in run_folders(spec)]
    lines = ["| Bench | Run | Seconds |", "|---|---|---|"]
    lines += [f"| {bench} | {run} | {seconds:.0f} |" for bench, run, seconds in rows]
    totals = {}
    for bench, _, seconds in rows:
        count, total = totals.get(bench, (0, 0.0))
        totals[bench] = (count + 1, total + seconds)
    lines += ["", "| Bench | Runs | CPU minutes |", "|---|---|---|"]
    lines += [f"| {bench} | {count} | {total / 60:.1f} |" for bench, (count, total) in totals.items()]
    lines.append(f"| all | {len(rows)} | {sum(seconds for _, _, seconds in rows) / 60:.1f} |")
    return "\n".join(lines)


if __name__ == "__main__":
    try:
        print(table(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/chacyra/spec"))
    except (RunTimeError, OSError) as error:
        print(f"run_times: {error}", file=sys.stderr)
        sys.exit(1)
