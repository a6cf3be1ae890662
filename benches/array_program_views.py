"""Writes the reduced array's views for the program benches and of its sequencer.

benches/array_program_rows.spice is benches/array_rows.spice with the level shifts and
fuse-line holds of columns 0 to 14 in one block (column_program_shared). The program, reset and
supply-order benches never address those columns, while the read bench's netlist stays as it
is. benches/array_sequencer_reduced.spice is benches/array_sequencer_cosim.spice with the
outputs that nothing loads in the reduced array tied to vss in place of their buffers and
bridges: wordlines 3 to 15, because the reduced array holds rows 2 to 15 in one driver on wl2,
pcol of columns 1 to 14, which no bench around the reduced array addresses, and q of rows 2 to
15, which the two-row walks never read. The read, program, reset and supply-order benches take
it. Run it from the project's root after a change of either source; a test holds both files
equal to its output.
"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ROWS = ("benches/array_rows.spice", "benches/array_program_rows.spice")
SEQUENCER = ("benches/array_sequencer_cosim.spice", "benches/array_sequencer_reduced.spice")
IDLE_COLUMNS = range(15)
IDLE_ROWS = range(3, 16)
SHARED = "pq_idle po_idle hold_idle"


def header(source, what):
    return f"* Written by python3 -m benches.array_program_views from {source},\n* {what}\n"


def rows_view(text):
    """The reduced array with the idle columns' level shifts and holds shared by column 0."""
    for column in IDLE_COLUMNS:
        block = "column_program_shared" if column == 0 else "column_program_follower"
        line = f"xprogram{column} pcol{column} ren hg out{column} src{column} vdd vbank vss"
        text, count = re.subn(rf"^{line} column_program_idle$", f"{line} {SHARED} {block}", text, flags=re.M)
        if count != 1:
            raise SystemExit(f"{ROWS[0]} places the idle output of column {column} {count} times, not once")
    return header(ROWS[0], "with the level shifts and fuse-line holds of columns 0 to 14 shared") + text


def sequencer_view(text):
    """The shared sequencer view with the outputs that the reduced array leaves unloaded tied off."""
    lines = text.splitlines()
    kept = [line for line in lines
            if not (re.match(r"xout_wl(\d+)\s", line) and int(re.match(r"xout_wl(\d+)", line).group(1)) in IDLE_ROWS)]
    if len(lines) - len(kept) != len(IDLE_ROWS):
        raise SystemExit(f"{SEQUENCER[0]} has {len(lines) - len(kept)} buffers of wordlines 3 to 15, "
                         f"not {len(IDLE_ROWS)}")

    # bridge cards, each joined to one line
    cards = []
    for line in kept:
        if line.startswith("+") and cards and cards[-1][0].startswith("adac"):
            cards[-1][0] += " " + line[1:].strip()
        else:
            cards.append([line])
    body, ties = [], []
    for card, in cards:
        if not card.startswith("adac"):
            body.append(card)
            continue
        name, inputs, outputs, model = re.fullmatch(r"(\S+) \[([^\]]*)\] \[([^\]]*)\] (\S+)", card).groups()
        pairs = [(bit, node) for bit, node in zip(inputs.split(), outputs.split())]
        driven = [(bit, node) for bit, node in pairs if not unloaded(node)]
        ties += [node.removesuffix("_i") for bit, node in pairs if unloaded(node)]
        body.append(wrapped(f"{name} [{' '.join(bit for bit, _ in driven)}]", f"[{' '.join(node for _, node in driven)}] {model}"))
    if len(ties) != len(IDLE_ROWS) + len(IDLE_COLUMNS) - 1 + 14 * 16:
        raise SystemExit(f"{SEQUENCER[0]} ties {len(ties)} outputs off, not those of the idle rows and columns")
    tied = ["", "* UNLOADED OUTPUTS",
            "* Wordlines 3 to 15, pcol of columns 1 to 14 and q of rows 2 to 15 drive nothing in the",
            "* reduced array but their wire loads, so they sit at vss through 1 Mohm, without bridges."]
    tied += [f"rtie_{node} {node} vss 1meg" for node in ties]
    ends = body.index(".ends otter_fuse_array_seq")
    body = body[:ends] + tied + [""] + body[ends:]
    return header(SEQUENCER[0], "with the outputs that the reduced array leaves unloaded tied to vss") + "\n".join(body) + "\n"


def unloaded(node):
    """Bridge output of a wordline, pcol or q that nothing loads in the reduced array."""
    match = re.fullmatch(r"(wl|pcol|q)(\d+)(_i)?", node)
    if not match:
        return False
    kind, number = match.group(1), int(match.group(2))
    return {"wl": number in IDLE_ROWS, "pcol": 1 <= number <= 14, "q": number % 16 >= 2}[kind]


def wrapped(first, rest, width=100):
    """A bridge card over lines of at most width, continued with +."""
    words = (first + " " + rest).split()
    lines, current = [], ""
    for word in words:
        if current and len(current) + 1 + len(word) > width:
            lines.append(current)
            current = "+"
        current = f"{current} {word}" if current else word
    return "\n".join(lines + [current])


def files():
    """Every view, by path, with its text."""
    return {
        ROWS[1]: rows_view((ROOT / ROWS[0]).read_text()),
        SEQUENCER[1]: sequencer_view((ROOT / SEQUENCER[0]).read_text()),
    }


def main():
    for path, text in files().items():
        (ROOT / path).write_text(text)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
