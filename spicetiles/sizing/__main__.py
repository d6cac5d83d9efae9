import sys

from spicetiles.sizing.opamp import SizingError
from spicetiles.sizing.report import report
from spicetiles.sizing.tables import TableError
from spicetiles.tech import TechError

try:
    print(report())
except (SizingError, TableError, TechError) as error:
    print(f"sizing refused: {error}", file=sys.stderr)
    sys.exit(1)
