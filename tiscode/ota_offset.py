"""Input offset of the op-amp alone, in unity-gain feedback with its cmfb and bias, one mismatch sample a run.

Each output drives the opposite input, so the differential output settles at the input-referred offset.
"""

import os
import pathlib
import sys

from . import decks, measure

DECK = """* op-amp input offset in unity-gain feedback, {vdd:g} V, {temp:g} C
{header}
.include "{netlist}"
.param vdd={vdd}
vdda vdda 0 {vdd}
vcm vcm 0 0.6
iibias vdda ibias 10u
xbias ibias ib_ota ib_cmfb vdda 0 bias
xota outn outp outp outn cmc ib_ota vdda 0 ota
xcmfb outp outn vcm cmc ib_cmfb vdda 0 cmfb
.nodeset v(outp)=0.6 v(outn)=0.6
.op
.control
run
let offset = v(outp) - v(outn)
print offset
.endc
.end
"""


def deck(header, netlist, vdd, temp):
    return DECK.format(header=decks.with_temperature(header, temp), netlist=netlist, vdd=vdd, temp=temp)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    values = decks.run(folder, "offset", deck(header, os.environ["SIGNOFF_NETLIST"], vdd, temp))
    print(f"offset_mv = {1000 * measure.require(values, 'offset')[0]:.5g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, KeyError, OSError) as error:
        print(f"op-amp offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
