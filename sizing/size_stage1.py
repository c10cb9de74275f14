#!/usr/bin/env python3
"""Stage 1 of the discriminator: gm/ID sizing, then a check at every corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sizing.diode_pair import Stage, size_and_check  # noqa: E402

# Inputs at VREF, as the clamp holds NC and NR.
SOURCES = """
Venb enb 0 0
Vip ip 0 dc 0.35 ac 0.5
Vin in 0 dc 0.35 ac -0.5
xs vdd 0 ip in op on vbn vbp enb pophit_stage1
"""

STAGE = Stage(name="stage1", title="stage 1", sources=SOURCES,
              input_type="pmos", tail=4e-6, load_share=0.25,
              input_gm_id=20.0, input_l=0.5, load_gm_id=10.0, load_l=4.0,
              bleed_and_tail="bleed NMOS w=3u l=2u ng=2, tail PMOS w=16u l=2u ng=4")

if __name__ == "__main__":
    sys.exit(size_and_check(STAGE))
