"""Entry point of the benches and scripts"""

import sys

from .measure import MeasureError
from .model import ModelError
from .spice import SpiceError


def run(main, name):
    """Run main, and stop with a message and a failing exit on a simulation or measurement error."""
    try:
        main()
    except (SpiceError, MeasureError, ModelError) as error:
        sys.exit(f"{name}: {error}")
