"""Types out the 4 MS/s copies of the benches that hold the stage at dc or in one phase, which
differ from their 2 MS/s decks only in the title and the mode pin."""

from pathlib import Path

DECKS = ("dcgain", "headroom", "noise")
SLOW = ".param fast=0"


def fast_copy(text, name):
    title, *body = text.splitlines()
    if body.count(SLOW) != 1:
        raise SystemExit(f"{name}.sp must set '{SLOW}' exactly once")
    head = title.replace(f"notaboost {name}:", f"notaboost {name}_fast:", 1) + ", 4 MS/s mode"
    lines = [head, "* typed out by fast_decks.py from " + f"{name}.sp, do not edit"]
    lines += [".param fast=1" if line == SLOW else line for line in body]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    here = Path(__file__).parent
    for name in DECKS:
        (here / f"{name}_fast.sp").write_text(fast_copy((here / f"{name}.sp").read_text(), name))
