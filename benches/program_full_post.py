import os
import sys

from benches import program_post

FULL_OPEN_VOLTS = 36.0          # the full deck's opening charge, 36 nC on 1 nF

if __name__ == "__main__":
    program_post.main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."), whole_walk=True,
                      open_volts=FULL_OPEN_VOLTS, deck="program_full.sp")
