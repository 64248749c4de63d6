import sys

from .bench import main
from .spice import SimulationError

try:
    main()
except SimulationError as error:
    print(f"model: {error}", file=sys.stderr)
    sys.exit(1)
