import os
import sys

from benches import array_program_post
from otter_fuse import array_walks

FULL_OPEN_VOLTS = 36.0          # the full deck's opening charge, 36 nC on 1 nF


def words():
    """The sixteen rows of benches/array_program_full.sp, before the pulse."""
    rotated = [((array_walks.PATTERN << row) | (array_walks.PATTERN >> (16 - row))) & 0xFFFF for row in range(2, 16)]
    odd = [word ^ 0xFFFF if row % 2 else word for row, word in zip(range(2, 16), rotated)]
    return array_program_post.WORDS + tuple(odd)


if __name__ == "__main__":
    array_program_post.main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."),
                            open_volts=FULL_OPEN_VOLTS, deck="array_program_full.sp", words=words())
