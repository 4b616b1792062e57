#=====================================================================
# model/__main__.py   Monte Carlo trim and SNR from a parameter file
#=====================================================================
import argparse
import sys

from .memory import ktc_uv, noise_terms_uv, noise_uv
from .montecarlo import WITHIN_MV, monte_carlo
from .parameters import ModelError, load_parameters
from .snr import snr_db


def report(params, parts, seed):
    terms = noise_terms_uv(params)
    lines = [
        f"# model of {params.corner} from {params.source}, {params.temp:g} C, {params.vdd:.1f} V",
        f"# noise at {params.temp:g} C: kT/C {terms['ktc']:.1f} uV ({params.noise_ktc_uv:.1f} uV in the noise bench), "
        f"reset {terms['reset']:.1f} uV, read {terms['read']:.1f} uV, total {noise_uv(params):.1f} uV",
    ]

    # production trim
    if params.grid is None and params.mismatch is None:
        lines.append(f"# no grid and mismatch at {params.corner}, so no Monte Carlo trim")
    else:
        result = monte_carlo(params, parts=parts, seed=seed)
        lines += result.summary()
        lines += [
            "# from the model: largest |offset| before trim over the 9 points, worst part",
            f"untrimmed_worst_mv = {result.worst_untrimmed_mv.max():.4f}",
            "# from the model: largest |offset| after the 27 C trim over the 9 points, worst part",
            f"trimmed_worst_mv = {result.worst_trimmed_mv.max():.4f}",
            f"# from the model: share of parts within {WITHIN_MV} mV at every point after the trim",
            f"within_1p5mv_share = {result.within_share:.4f}",
        ]

    # stored sine bursts
    lines += [
        "# from the model: SNR of stored full-scale sine bursts, best straight line removed, noise and distortion kept",
        f"snr_db = {snr_db(params, seed=seed):.2f}",
    ]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model",
                                     description="Monte Carlo trim and SNR of the error model.")
    parser.add_argument("params", help="parameter file (JSON) written by the model bench")
    parser.add_argument("--parts", type=int, default=200, help="Monte Carlo parts")
    parser.add_argument("--seed", type=int, default=1, help="seed of the parts and the noise")
    args = parser.parse_args(argv)
    try:
        lines = report(load_parameters(args.params), args.parts, args.seed)
    except ModelError as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
