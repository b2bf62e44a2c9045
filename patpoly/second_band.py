import argparse
import sys
from dataclasses import replace

import numpy as np

from . import measure, model
from .benches import UNTRIMMED, characterised_die, say

BAND_HZ = np.linspace(40e6, 80e6, 41)
TRIM_HZ = (44e6, 76e6)
CENTRE_HZ = 60e6

# Estimates, no layout of the band switch or of the split bank exists yet
INNER_NODE = 50e-15  # off half's inner node to ground: junction, overlap, plate and wiring
BAND_SWITCH_JUNCTION = 4e-15  # off band switch's drain junction on the gate net


# SECOND BAND FROM THE FIRST

def second_band(macro, off_half=True):
    """The characterised first band with every arm's capacitance and every pair's boost halved.

    Each half of a split bank holds half of the bit switches, so the switch resistance doubles. Halving
    the boost scales every time constant of the pair's transconductance by one half, which also halves
    the boost switches' own corner. With off_half, the off half hangs from the lag input (the band
    switch at its gate end) and the off band switch's junction loads the gate net.
    """
    networks = {}
    for stage, network in macro.networks.items():
        arms, input_shunt = {}, dict(network.input_shunt)
        for leg, arm in network.arms.items():
            half = arm.capacitance / 2
            output_shunt = arm.output_shunt
            if off_half:
                input_shunt[model.LAG[leg]] = input_shunt[model.LAG[leg]] + half * INNER_NODE / (half + INNER_NODE)
                output_shunt = output_shunt + BAND_SWITCH_JUNCTION
            arms[leg] = replace(arm, capacitance=half, switch_resistance=2 * arm.switch_resistance, output_shunt=output_shunt)
        networks[stage] = replace(network, arms=arms, input_shunt=input_shunt)
    return replace(macro, networks=networks, pairs={key: pair.scaled(0.5) for key, pair in macro.pairs.items()})


def second_band_die(die, off_half=True):
    return model.Die(second_band(die.at_trim, off_half), second_band(die.at_corner, off_half), trim_hz=TRIM_HZ)


def band_figures(die, suffix=""):
    """The tester's trim at 44 and 76 MHz, then gain, flatness and rejection over 40 to 80 MHz."""
    code = die.trim().code
    centre = int(np.argmin(abs(BAND_HZ - CENTRE_HZ)))
    say(f"code{suffix}", code)
    for label, chosen in (("", code), ("_untrimmed", UNTRIMMED)):
        rejection, gain = die.figures(chosen, BAND_HZ)
        minimum, where = measure.band_minimum(BAND_HZ, rejection.db)
        say(f"gain_60m{label}{suffix}_db", gain[centre])
        say(f"gain_40m{label}{suffix}_db", gain[0])
        say(f"gain_80m{label}{suffix}_db", gain[-1])
        say(f"flatness{label}{suffix}_db", measure.flatness(BAND_HZ, gain))
        say(f"irr_min{label}{suffix}_db", minimum)
        say(f"irr_min_freq{label}{suffix}_mhz", where / 1e6)
        say(f"irr_60m{label}{suffix}_db", rejection.db[centre])


def band2_bench():
    first = characterised_die()
    band_figures(second_band_die(first))
    band_figures(second_band_die(first, off_half=False), "_halved_only")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m patpoly.second_band")
    parser.parse_args(argv)
    band2_bench()


if __name__ == "__main__":
    sys.exit(main())
