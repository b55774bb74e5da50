# clkgen drawn from the kit's PCells and standard cells (IHP SG13G2, KLayout), in rows
# (layout/rows.py):
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -b -r layout/clkgen.py
# writes build/gds/clkgen.gds and doc/clkgen_layout.png.
# Rows, bottom up: the NMOS, the PMOS, then the kit cells (input inverter, the squaring inverters,
# the phase drivers inv_16 and inv_8, DCLK's inv_4). In each transistor row the phase-1 latch and
# early-phase gate stand left of the shared STROBE/D1 stage and the phase-2 ones right of it in
# the mirror order, so both phases' latches see alike wiring; the lead stage (XNK, XPK) sits at
# the left end. The slow stages' MIM caps (XCK, XCD) stand in the column right of the trunks; their
# ramps (sk, sd) keep their tracks by the rows under the supplies' tracks and their trunks first,
# beside the supplies' (no clock line runs along them).
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import klayout.db as db  # noqa: E402
import rows  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def phase(k, names):
    return [n % k for n in names]


def draw_clkgen(ly, spice=None):
    b = rows.Block(ly, 'clkgen', spice or os.path.join(ROOT, 'cells', 'clkgen.spice'),
                   sides=(('PH1', 'PH2'), ('PH1_B', 'PH2_B'), ('PH1E', 'PH2E'), ('PH1E_B', 'PH2E_B')),
                   slow=('sk', 'sd'))
    n = ['XNH%da', 'XNH%db', 'XNN%da', 'XNN%db', 'XNE%da', 'XNE%db']
    p = ['XPH%da', 'XPH%db', 'XPN%da', 'XPN%db', 'XPE%da', 'XPE%db']
    b.row([('nmos', 'VSS', ['XNK'] + phase(1, n) + ['XNS1', 'XND', 'XNS2'] + phase(2, n)[::-1], False)])
    b.row([('pmos', 'VDDD', ['XPK'] + phase(1, p) + ['XPS1', 'XPD', 'XPS2'] + phase(2, p)[::-1], False)])
    b.row([('std', 'VSS', ['XI0', 'XI1', 'XI2', 'XB1', 'XP1', 'XE1', 'XDK', 'XE2', 'XP2', 'XB2'], False)])
    return b.finish() and b


if __name__ == '__main__':
    ly = db.Layout()
    ly.dbu = 0.001
    rows.write(draw_clkgen(ly), ROOT)
