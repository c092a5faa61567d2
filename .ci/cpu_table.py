"""CPU seconds of each bench run, summed from the tool_cpu.txt records that cpu/timed leaves."""

import sys
from collections import defaultdict
from pathlib import Path

BENCH_LIMIT_MIN = 20
TOTAL_LIMIT_MIN = 200


def main(root):
    root = Path(root)
    records = sorted(root.rglob("tool_cpu.txt"))
    if not records:
        print(f"cpu table: no tool_cpu.txt under {root}")
        return 1
    runs = defaultdict(float)
    for record in records:
        # bench/corner, with the mismatch samples of a corner summed together
        parts = record.parent.relative_to(root).parts
        key = "/".join(parts[-2:]).split("_sample_")[0]
        if "faults" in parts:
            key = f"fault {parts[parts.index('faults') + 1]}"
        for line in record.read_text().splitlines():
            words = line.split()
            if len(words) == 3 and words[0] in ("ngspice", "vvp"):
                runs[key] += float(words[1]) + float(words[2])
            elif line.strip():
                # time's own notes, such as a signal that ended the tool
                print(f"cpu table: {record}: {line.strip()}")
    total = sum(runs.values())
    print(f"{'run':40s} {'CPU min':>8s}")
    for key, seconds in sorted(runs.items()):
        mark = "  over the 20-minute bench budget" if seconds > BENCH_LIMIT_MIN * 60 else ""
        print(f"{key:40s} {seconds / 60:8.2f}{mark}")
    print(f"{'simulators, all runs':40s} {total / 60:8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff"))
