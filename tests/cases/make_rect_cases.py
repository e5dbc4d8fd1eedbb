import os
import re
import sys
from pathlib import Path

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from rectwave import build, sparse_grid, switch, write  # noqa: E402

CYCLES = 3

# side a opens early, before its coil current reverses, with the larger error
# and the deeper dip; side b opens late with the smaller error, a short tail
# and a second closure
EARLY = switch(open=20.6, dip=1e-3)
LATE = switch(open=24.6, dip=0.2e-3, extra=[(4, 5)])

# both open early with 2 mA of a 5.5 mA peak, side b's current falling twice
# as fast over its last 2.5 ns, so its error is half of side a's
GENTLE = switch(open=22.0, height=5.5e-3)
STEEP = switch(open=22.0, zero=23.0, height=5.5e-3, knee=(20.5, 5e-3))

RUNS = {
    "rect_clean": dict(side_a=EARLY, side_b=LATE, rail=(2.0, 2.1)),
    "rect_swapped": dict(side_a=LATE, side_b=EARLY, rail=(2.0, 2.1)),
    "rect_tail": dict(side_a=switch(open=24.7), side_b=switch(open=25.5), rail=(2.05, 2.0)),
    "rect_steep": dict(side_a=GENTLE, side_b=STEEP, rail=(2.0, 2.0)),
}


def make_run(folder, side_a, side_b, rail):
    folder.mkdir(parents=True, exist_ok=True)
    t = sparse_grid(CYCLES, side_a, side_b)
    write(folder, build(CYCLES, side_a, side_b, rail=rail, t=t))


def damage(source, folder, change_wave=None, change_params=None):
    folder.mkdir(parents=True, exist_ok=True)
    lines = (source / "rect_wave.txt").read_text().splitlines(keepends=True)
    (folder / "rect_wave.txt").write_text("".join(change_wave(lines) if change_wave else lines))
    text = (source / "rect_params.txt").read_text()
    if change_params:
        text = change_params(text)
    if text is None:
        (folder / "rect_params.txt").unlink(missing_ok=True)
    else:
        (folder / "rect_params.txt").write_text(text)


# each field goes with the blanks after it, so that the rest keeps its spacing
def drop_column(name):
    def change(lines):
        index = lines[0].split().index(name)
        cut = []
        for line in lines:
            parts = re.split(r"(\s+)", line)
            cut.append("".join(parts[:2 * index + 2] + parts[2 * index + 4:]))
        return cut
    return change


def text_line(lines):
    row = lines[100].replace(lines[100].split()[1], "overflow", 1)
    return lines[:100] + [row] + lines[101:]


# cut mid-row, as a run killed while writing leaves the file
def truncate(lines):
    return lines[:200] + [lines[200][:60]]


# cut at a row boundary, which parses
def drop_rows(lines):
    return lines[:200]


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__)))
    for name, run in RUNS.items():
        make_run(root / name, **run)

    clean = root / "rect_clean"
    damage(clean, root / "rect_missing_column", drop_column("gate_b"))
    damage(clean, root / "rect_no_iout", drop_column("iout"))
    damage(clean, root / "rect_text_line", text_line)
    damage(clean, root / "rect_truncated", truncate)
    damage(clean, root / "rect_short", drop_rows)
    damage(clean, root / "rect_no_params", change_params=lambda text: None)
    damage(clean, root / "rect_no_vpk", change_params=lambda text: text.replace("vpk = 2.2\n", ""))
    damage(clean, root / "rect_off_vpk", change_params=lambda text: text.replace("vpk = 2.2\n", "vpk = 2.25\n"))


if __name__ == "__main__":
    main()
