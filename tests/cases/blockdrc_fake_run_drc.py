"""Stands in for the kit's run_drc.py. NOKIT_RUN chooses a clean run, a crash or a main deck that stops early."""
import os
import shutil
import sys
from pathlib import Path

options = dict(word[2:].split("=", 1) for word in sys.argv[1:] if "=" in word)
folder, stem = Path(options["run_dir"]), f"{Path(options['path']).stem}_{options['topcell']}"
if os.environ["NOKIT_RUN"] == "crash":
    print("Traceback (most recent call last):")
    print("subprocess.CalledProcessError: Command 'klayout -b -r main.drc' returned non-zero exit status 1.")
    sys.exit(1)
shutil.copy(Path(__file__).with_name("blockdrc_clean.lyrdb"), folder / f"{stem}_full.lyrdb")
finished = "KLayout DRC run for tables 'main' completed"
stopped = os.environ["NOKIT_RUN"] == "unfinished"
(folder / f"{stem}_main.log").write_text("Executing rule M1.b\n" if stopped else finished)
(folder / f"{stem}_sg13g2_maximal.log").write_text("KLayout DRC run for maximum ruleSet completed in 1.0 seconds\n")
