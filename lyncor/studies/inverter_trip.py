"""Trip level of the slice's skewed inverters"""
import argparse
import sys
import tempfile
from pathlib import Path

from lyncor.studies.offset_study import MODELS, corners, printed, run_deck
from lyncor.netlist import write


def deck(sizes, corner):
    n, p = sizes["skewed_inverter"]["n"], sizes["skewed_inverter"]["p"]
    vdd = corner["vdd"]
    return f"""* skewed inverter trip
.lib {MODELS}/cornerMOShv.lib mos_{corner['process']}
.temp {corner['temp']}
VDD vdd 0 {vdd}
VIN in 0 0
XN out in 0 0 sg13_hv_nmos w={n['w']}u l={n['l']}u ng=1
XP out in vdd vdd sg13_hv_pmos w={p['w']}u l={p['l']}u ng=1
.control
dc VIN 0 {vdd} 1m
meas dc trip when v(out)=v(in)
.endc
.end
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description="trip level of the skewed inverters")
    parser.parse_args(argv)
    sizes = write.load_sizes("adc_slice")
    failed = 0
    with tempfile.TemporaryDirectory() as scratch:
        for name, corner in corners().items():
            trip = printed(run_deck(deck(sizes, corner), Path(scratch) / name), "trip")
            if trip is None:
                failed += 1
                print(f"{name}: no trip level")
                continue
            print(f"{name}: trip = {trip:.3f} V")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
