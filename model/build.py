# ---------------------------------------------------------------------------
# build.py  Compiles the behavioural oscillator with OpenVAF
# ---------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "vco.va"
OUTPUT = ROOT / "build" / "model" / "vco.osdi"


def main():
    if shutil.which("openvaf") is None:
        sys.exit("openvaf is not installed")
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run(["openvaf", str(SOURCE), "-o", str(OUTPUT)], check=True)
    if not OUTPUT.exists():
        sys.exit(f"openvaf wrote no {OUTPUT}")
    print(f"built {OUTPUT.relative_to(ROOT)}", file=sys.stderr)


if __name__ == "__main__":
    main()
