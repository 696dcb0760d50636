#!/usr/bin/env python3
# =============================================================================
# plots_noise.py           phase noise by source from a model bench run
# =============================================================================
"""Plot the phase noise of one model bench run by source.

Run as `python3 doc/plots_noise.py build/model_part/ss/params.json
doc/phase_noise.png`. The parameters are those that the run measured and
saved; the spectrum is the model's estimate from them.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import model_bench    # noqa: E402
from model import noise  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="params.json written by benches/model_bench.py")
    parser.add_argument("output", nargs="?", default=str(ROOT / "doc" / "phase_noise.png"))
    parser.add_argument("--title", default=None)
    args = parser.parse_args()
    params = model_bench.load(args.run)
    noise.plot(params, args.output, args.title)
    print(f"jitter_ps = {noise.jitter(params) * 1e12:.3f}  (estimate, {params.source})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
