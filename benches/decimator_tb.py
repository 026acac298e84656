"""Sinc3 decimator against its reference on the model's single-bit and three-level codes, under Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [
    ROOT / "benches" / "decimator_tb.sv",
    ROOT / "model" / "passo_sigma.sv",
    ROOT / "rtl" / "decimator.sv",
]
SEGMENTS = 8
SETTLED_WORDS = 64          # least in each segment, with the window inside it
FIGURES = ("failures", "unknown_outputs")


def fail(message):
    print(f"{Path(sys.argv[0]).stem}: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, folder, log):
    with log.open("w") as stream:
        status = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        print(text[-3000:], file=sys.stderr)
        fail(f"{command[0]} stopped with status {status}, see {log}")
    return text


def number(text, pattern, what):
    match = re.search(pattern, text, re.MULTILINE)
    if not match:
        fail(f"the simulation printed no {what}")
    return int(match.group(1))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or fail("SIGNOFF_DIR is not set"))
    folder.mkdir(parents=True, exist_ok=True)
    for source in SOURCES:
        if not source.is_file():
            fail(f"{source.relative_to(ROOT)} is missing")

    run(["iverilog", "-g2012", "-o", "decimator_tb.vvp", *map(str, SOURCES)], folder, folder / "iverilog.log")
    text = run(["vvp", "-n", "decimator_tb.vvp"], folder, folder / "decimator_tb.log")

    # COVERAGE OF THE RUN
    if "$finish called" not in text:
        fail("the simulation did not reach its end")
    settled = {int(index): int(count) for index, count in re.findall(r"^segment (\d+) .*settled_words (\d+)", text, re.MULTILINE)}
    if sorted(settled) != list(range(SEGMENTS)):
        fail(f"the simulation reported segments {sorted(settled)}, expected {SEGMENTS}")
    for index, count in sorted(settled.items()):
        if count < SETTLED_WORDS:
            fail(f"segment {index} gave {count} settled words, fewer than {SETTLED_WORDS}")
    words = number(text, r"^words (\d+)$", "word count")
    if words < SEGMENTS * SETTLED_WORDS:
        fail(f"only {words} words were compared")

    # FIGURES
    values = {name: number(text, rf"^{name} = (\d+)$", f"'{name} = N' line") for name in FIGURES}
    for line in re.findall(r"^segment .*$", text, re.MULTILINE):
        print(line)
    print(f"{words} words compared")
    for name in FIGURES:
        print(f"{name} = {values[name]}")


if __name__ == "__main__":
    main()
