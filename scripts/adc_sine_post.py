#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# adc_sine_post.py  SNDR and channel offsets of adc_sine
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import capture
import spectrum
import waves

SETTLING_WORDS = 4
RECORD_WORDS   = 64
SIGNAL_BIN     = 31


def record_words(words):
    """The 64 recorded words after the settling ones, channels alternating."""
    if len(words) < SETTLING_WORDS + RECORD_WORDS:
        raise ValueError(f"{len(words)} words captured, "
                         f"{SETTLING_WORDS + RECORD_WORDS} needed")
    record = words[SETTLING_WORDS:SETTLING_WORDS + RECORD_WORDS]
    chans = [chan for _, chan, _ in record]
    for previous, current in zip(chans, chans[1:]):
        if previous == current:
            raise ValueError("channels do not alternate in the record")
    return [code for _, _, code in record], chans


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise ValueError("no run folder: give one or set SIGNOFF_DIR")

    words = capture.capture_words(waves.read_wrdata(os.path.join(folder, "words.dat")))
    codes, chans = record_words(words)

    offsets = spectrum.channel_offsets(codes, chans)
    sndr = spectrum.sndr_db(spectrum.remove_channel_offsets(codes, chans), SIGNAL_BIN)

    with open(os.path.join(folder, "codes.txt"), "w") as handle:
        for code, chan in zip(codes, chans):
            handle.write(f"{chan} {code}\n")

    print(f"offset_a_lsb = {offsets[0]:.3f}")
    print(f"offset_b_lsb = {offsets[1]:.3f}")
    print(f"sndr_db = {sndr:.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, ValueError) as error:
        print(f"adc_sine_post: {error}", file=sys.stderr)
        sys.exit(1)
