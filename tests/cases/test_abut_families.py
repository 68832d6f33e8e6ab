"""Cases of abut_families.py that must not run the decks: each must exit with status 2.

    test_abut_families.py SLICE.gds ARRAY.gds FOLDER"""

import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent / "abut_families.py"


def main():
    if len(sys.argv) != 4:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    slice_gds, array_gds, folder = sys.argv[1], sys.argv[2], Path(sys.argv[3])
    cases = {
        "no --over": [str(folder / "none"), slice_gds, slice_gds],
        "nothing after --over": [str(folder / "empty"), slice_gds, "--over"],
        "a missing file": [str(folder / "missing"), slice_gds, "--over", str(folder / "no_such.gds")],
        "outlines that differ": [str(folder / "outlines"), slice_gds, "--over", array_gds],
        "a garbled gap": [str(folder / "gap"), slice_gds, "--over", slice_gds, "--gap", "five"],
    }
    failed = []
    for name, arguments in cases.items():
        done = subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)
        verdict = "exit 2" if done.returncode == 2 else f"exit {done.returncode}"
        print(f"{name}: {verdict}")
        if done.returncode != 2:
            failed.append(name)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
