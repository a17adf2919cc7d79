# PDK cell library for the drawing scripts

import os
import sys

kit = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402,F401
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev
