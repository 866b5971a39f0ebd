import sys
from pathlib import Path

# The project that holds this file comes first, so that a fault's copy runs its own sizing package.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sizing import track_bench  # noqa: E402

sys.exit(track_bench.match_main())
