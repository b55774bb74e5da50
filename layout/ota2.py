# ota2 (the second integrator's OTA) drawn from the kit's PCells (IHP SG13G2, KLayout).
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -b -r layout/ota2.py
# writes build/gds/ota2.gds and doc/ota2_layout.png. Drawn as ota1 (layout/ota1_part.py's
# draw_ota: rows of units, matched pairs interleaved common-centroid, one dummy at each end of a
# matched row, a Metal3 track a net in each channel, Metal4 trunks, ports labelled on Metal4 at the
# top edge); only the rows and the capacitors' order are ota2's own. ota2 has no chopper, and its
# cascode gates come from the bias block (ports VCASN, VCASP). Sizes are read from cells/ota2.spice.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ota1_part  # noqa: E402

# Bottom to top (segments as in ota1_part.OTA1_ROWS): the CMFB switches; the NMOS cascodes
# (interleaved) with the replica cascode, and the boost mirrors side to side (11 12 | 22 21, each
# side the other's mirror image); the bottom sources, fixed and CMCTL parts each interleaved, with
# the replica bottom at their density; the input pair interleaved (common centroid, own well at
# TAIL) beside the boost pairs; the PMOS cascodes interleaved; the top sources interleaved, the
# tail and the 5 uA units from IBP (same finger, same L) in the same row.
OTA2_ROWS = [
    [('nmos', 'VSS', [n + 'N' for n in ota1_part.CMFB_SWITCHES], False),   # CMFB switches
     ('pmos', 'VDDA', [n + 'P' for n in ota1_part.CMFB_SWITCHES], False)],
    [('nmos', 'VSS', [('XMC1', 'XMC2'), 'XMB2C'], True),                    # cascodes
     ('nmos', 'VSS', ['XMAL11', 'XMAL12', 'XMAL22', 'XMAL21'], True)],     # boost mirrors
    [('nmos', 'VSS', [('XMN1A', 'XMN2A'), ('XMN1B', 'XMN2B'), 'XMB2'], True)],  # sinks
    [('pmos', 'TAIL', [('XM1', 'XM2')], True),                               # input pair
     ('pmos', 'AT1', ['XMA11', 'XMA12'], True), ('pmos', 'AT2', ['XMA22', 'XMA21'], True)],
    [('pmos', 'VDDA', [('XMPC1', 'XMPC2'), 'XMB1C', 'XMB0C'], True)],      # top cascodes
    [('pmos', 'VDDA', [('XMP1', 'XMP2'), 'XMT', 'XMB0', 'XMB1', 'XMAT1', 'XMAT2'], True)],
]                                                      # top sources, tail, IBP units

# The capacitor column: Cc1 and Cc2 side by side, then the four Cs common-centroid (A1 B1 B2 A2:
# pair A's centroid is pair B's, and side 1's is side 2's)
OTA2_CAPS = ['XCC1', 'XCC2', 'XCA1', 'XCB1', 'XCB2', 'XCA2']


def draw_ota2(ly, spice=None):
    """Draw ota2 into layout ly (technology sg13g2) and return its top cell 'ota2'."""
    here = os.path.dirname(os.path.abspath(__file__))
    spice = spice or os.path.join(here, '..', 'cells', 'ota2.spice')
    return ota1_part.draw_ota(ly, spice, 'ota2', OTA2_ROWS, OTA2_CAPS)


if __name__ == '__main__':
    ota1_part.write('ota2', draw_ota2, 600)                # a ~600 px picture
