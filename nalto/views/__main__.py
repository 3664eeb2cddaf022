"""python -m nalto.views [--check] [--jobs N]: see nalto.views.regen."""
import sys

from nalto.views.regen import main

sys.exit(main())
