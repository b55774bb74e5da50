# bias drawn from the kit's PCells (IHP SG13G2, KLayout), in rows (layout/rows.py):
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -b -r layout/bias.py
# writes build/gds/bias.gds and doc/bias_layout.png.
# Rows, bottom up:
# - the reference resistor: its halves XR1a..j and XR2a..j (ten series segments each in the
#   schematic) as two rsil PCells of ten serial segments, side by side, with a one-segment dummy
#   (both ends on VSS) at each end of the row. Segments of 33.8 um: each segment's two heads add
#   ~18 ohm, so ten of 35 um read 4.89 kohm against one 350 um resistor's 4.73 kohm (ngspice at tt,
#   27 C) and Iref fell 5% (IBP1 9.31 against 9.8 uA); ten of 33.8 um read 4.73 kohm;
# - the NMOS mirror on VBN in one common-centroid row of 2 um units: MN2's eight units in pairs
#   about the centre with MN1's two between them (the K = 4 ratio that sets Iref), MO1's two
#   units next in, MN4 and MO2 (one unit each) at the centre; a dummy at each end;
# - the cascodes, the VCASN diode and the start-up NMOS;
# - the PMOS mirror on VBP, MP1 MP2 MP3 MP2 MP1 (units of one finger), dummies at the ends; the
#   VCASP diode, the upper VOCM diode and the start-up pull-up; the lower VOCM diode in its own
#   n-well (its bulk is VOCM);
# - the VOCM decoupling MIM in the column right of the trunks.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import klayout.db as db  # noqa: E402
import rows  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def draw_bias(ly, spice=None):
    b = rows.Block(ly, 'bias', spice or os.path.join(ROOT, 'cells', 'bias.spice'))
    seg = [(['XR%d%s' % (k, c) for c in 'abcdefghij'], 10, 33.8) for k in (1, 2)]
    b.row([('rsil', 'VSS', seg, True)])
    cc = [('XMN2', 2), ('XMN1', 1), ('XMN2', 2), ('XMO1', 1), ('XMN4', 1)]
    b.row([('nmos', 'VSS', cc + [('XMO2', 1)] + [(n, k) for n, k in reversed(cc) if n != 'XMN4'], True)])
    b.row([('nmos', 'VSS', ['XMO1C', 'XMO2C', 'XMN3', 'XMS2', 'XMS3'], False)])
    b.row([('pmos', 'VDDA', [('XMP1', 1), ('XMP2', 1), 'XMP3', ('XMP2', 1), ('XMP1', 1)], True),
           ('pmos', 'VDDA', ['XMP4', 'XMV1', 'XMS1'], False),
           ('pmos', 'VOCM', ['XMV2'], False)])
    return b.finish() and b


if __name__ == '__main__':
    ly = db.Layout()
    ly.dbu = 0.001
    rows.write(draw_bias(ly), ROOT)
