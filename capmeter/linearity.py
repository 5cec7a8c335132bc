"""DNL and INL of the DAC's static transfer against its end-point line."""

import sys

import numpy as np

from capmeter.runlog import report, run_figures

CODES = 32


class TransferError(ValueError):
    pass


def linearity(currents):
    """Largest |DNL| and |INL| in LSB, the LSB taken from the end points, and the code-20 current."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (CODES,) or not np.all(np.isfinite(currents)):
        raise TransferError(f"expected {CODES} finite currents, got {currents.shape}")
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if lsb <= 0:
        raise TransferError("the transfer does not rise from code 0 to code 31")
    inl = (currents - currents[0]) / lsb - np.arange(CODES)
    dnl = np.diff(currents) / lsb - 1
    return {
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "inl_lsb": float(np.max(np.abs(inl))),
        "lsb_na": lsb,
        "iout_code20_na": float(currents[20]),
    }


def main():
    names = [f"dac_code{code}" for code in range(CODES)]
    return report("dac", lambda: linearity([run_figures(names)[name] for name in names]), ".6g")


if __name__ == "__main__":
    sys.exit(main())
