"""Start and length of every tool run in a finished sign-off folder: python3 -m benches.run_times build/signoff/NAME."""

import sys
from pathlib import Path


def runs(folder):
    """(name, start, seconds) for every run, the start counted from the first run's.

    signoff writes X.log.cmd as it starts a tool and X.log while the tool runs, so the command file's time is the
    start and the log's last write is the end."""
    folder = Path(folder)
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder} is not a folder")
    found = []
    for command in sorted(folder.rglob("*.log.cmd")):
        log = command.with_suffix("")
        if not log.is_file():
            raise FileNotFoundError(f"{command} has no {log.name} beside it")
        start, end = command.stat().st_mtime, log.stat().st_mtime
        found.append((str(log.relative_to(folder).parent / log.stem), start, max(end - start, 0.0)))
    if not found:
        raise FileNotFoundError(f"{folder} holds no run")
    first = min(start for _, start, _ in found)
    return [(name, start - first, seconds) for name, start, seconds in found]


def table(found, longest=None):
    """The runs as a text table, longest first."""
    ordered = sorted(found, key=lambda run: -run[2])[:longest]
    width = max(len(name) for name, _, _ in ordered)
    lines = [f"{'run':{width}}  start (min)  length (min)"]
    lines += [f"{name:{width}}  {start / 60:11.1f}  {seconds / 60:12.1f}" for name, start, seconds in ordered]
    span = max(start + seconds for _, start, seconds in found)
    lines.append(f"{len(found)} runs over {span / 60:.1f} minutes")
    return "\n".join(lines)


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m benches.run_times SIGNOFF_FOLDER", file=sys.stderr)
        return 1
    try:
        print(table(runs(arguments[0])))
    except FileNotFoundError as error:
        print(f"run times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
