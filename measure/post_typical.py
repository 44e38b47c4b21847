#!/usr/bin/env python3
"""After a conversion deck (typical): count its bit-stream independently of the controller.

Reads stream.txt (wrdata of v(cmp_clk) v(bs) v(clk)) and ctrl_count.txt (the controller's
COUNT) from $SIGNOFF_DIR, and the supply from $SIGNOFF_VDD; prints stream_count and
stream_density, or exits non-zero with the reason when the stream cannot be measured or
disagrees with the controller."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bitstream  # noqa: E402

LENGTH = 128  # OSR = 00 in the typical deck


def main():
    run = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not run or not vdd:
        print("post_typical: error: SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 1
    try:
        with open(os.path.join(run, "ctrl_count.txt")) as f:
            words = f.read().split()
        if len(words) != 1:
            raise bitstream.StreamError(f"ctrl_count.txt holds {words!r}, not one number")
        controller = float(words[0])
    except (OSError, ValueError, bitstream.StreamError) as e:
        print(f"post_typical: error: the controller's count: {e}", file=sys.stderr)
        return 1
    return bitstream.main([os.path.join(run, "stream.txt"), "--vdd", vdd, "--length", str(LENGTH),
                           "--controller-count", str(controller)])


if __name__ == "__main__":
    sys.exit(main())
