import os
import sys

from benches import array_program_post, program_reset_post


def main(folder):
    program_reset_post.main(folder, "array_program.txt", "array_program_reset.sp", array_program_post)


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
