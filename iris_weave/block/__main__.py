"""python -m iris_weave.block: place, route and sign off the tile (make block)."""
import sys

from .flow import main

sys.exit(main())
