# ---------------------------------------------------------------------------
# build.py  Compiles the behavioural rings with OpenVAF
# ---------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = sorted((ROOT / "model").glob("*.va"))
BUILD = ROOT / "build" / "model"


def main():
    if shutil.which("openvaf") is None:
        sys.exit("openvaf is not installed")
    BUILD.mkdir(parents=True, exist_ok=True)
    for source in SOURCES:
        output = BUILD / source.with_suffix(".osdi").name
        subprocess.run(["openvaf", str(source), "-o", str(output)], check=True)
        if not output.exists():
            sys.exit(f"openvaf wrote no {output}")
        print(f"built {output.relative_to(ROOT)}", file=sys.stderr)


if __name__ == "__main__":
    main()
