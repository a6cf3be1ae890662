import os
import sys

from otter_fuse import measure

PATTERN = 0xA5C3
WALKS = ((0.0, PATTERN), (450e-9, PATTERN ^ 0xFFFF))   # start of each walk, word


def read_word(wave, start, vdd):
    time = wave["time"]
    done = measure.crossing(time, wave["v(done)"], vdd / 2, "rise", after=start)
    if done + 5e-9 > time[-1]:
        raise measure.MeasureError("the record ends before q can be sampled after done")
    early = [int(measure.peak(time, wave[f"v(q{row})"], after=start, before=done - 2e-9) > vdd / 2) for row in range(16)]
    bits = [measure.sample_bits(time, wave[f"v(q{row})"], [done + 5e-9], vdd)[0] for row in range(16)]
    return bits, early


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = measure.read_wrdata(os.path.join(folder, "read.txt"))
    misreads = 0
    for start, word in WALKS:
        bits, early = read_word(wave, start, vdd)
        # q must read zero from the walk's start until done rises
        misreads += measure.count_misreads(early, [0] * 16)
        misreads += measure.count_misreads(bits, measure.word_to_bits(word))
        print(f"walk from {start * 1e9:.0f} ns: read 0x{measure.bits_to_word(bits):04X}, expected 0x{word:04X}")
    measure.print_figure("misreads", misreads)


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
