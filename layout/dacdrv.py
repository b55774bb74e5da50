# dacdrv drawn from the kit's PCells and one standard cell (IHP SG13G2, KLayout), in rows
# (layout/rows.py):
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -b -r layout/dacdrv.py
# writes build/gds/dacdrv.gds and doc/dacdrv_layout.png.
# Rows, bottom up: the D decodes' NMOS and PMOS (DP1, DN1, DP2, DN2 in that order, each gate's
# devices side by side, so the four lines' drivers are drawn alike), the W decodes' NMOS and PMOS
# (WP, WN), then the kit inverter that makes !Y.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import klayout.db as db  # noqa: E402
import rows  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def draw_dacdrv(ly, spice=None):
    b = rows.Block(ly, 'dacdrv', spice or os.path.join(ROOT, 'cells', 'dacdrv.spice'))
    d = ['DP1', 'DN1', 'DP2', 'DN2']
    b.row([('nmos', 'VSS', ['XN%s%s' % (g, k) for g in d for k in 'abc'], False)])
    b.row([('pmos', 'VDDD', ['XP%s%s' % (g, k) for g in d for k in 'abc'], False)])
    b.row([('nmos', 'VSS', ['XN%s%s' % (g, k) for g in ('WP', 'WN') for k in ('1', '2', '3', 'c')], False)])
    b.row([('pmos', 'VDDD', ['XP%s%s' % (g, k) for g in ('WP', 'WN') for k in ('1', '2', '3', 'c')], False)])
    b.row([('std', 'VSS', ['XIY'], False)])
    return b.finish() and b


if __name__ == '__main__':
    ly = db.Layout()
    ly.dbu = 0.001
    rows.write(draw_dacdrv(ly), ROOT)
