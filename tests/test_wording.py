import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HISTORY = re.compile(r"\bissues? *[0-9#]|\bthe brief\b|\bthe lead\b", re.I)


def test_no_file_names_the_history_of_the_work():
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True,
                           check=True).stdout.split()
    assert files, "git lists no files"
    hits = []
    for name in files:
        data = (ROOT / name).read_bytes()
        if b"\0" in data:
            continue
        for number, line in enumerate(data.decode("utf-8", "replace").splitlines(), 1):
            if HISTORY.search(line):
                hits.append(f"{name}:{number}: {line.strip()}")
    assert not hits, "\n".join(hits)


def test_the_pattern_finds_what_it_is_for():
    # written in two parts so that this file does not match itself
    for line in ["as iss" + "ue 4 said", "Iss" + "ues #3", "for the" + " lead", "The" + " brief asks"]:
        assert HISTORY.search(line), line
    for line in ["no tissue 4", "the leading edge", "a brief pulse"]:
        assert not HISTORY.search(line), line
