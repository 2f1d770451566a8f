"""A pytest plug-in for tests/test_gaps.py: at the end of collection, writes which GAPS.md row each collected test is
tied to (its strict xfail's reason) as JSON lines to the file GAP_ROWS_OUT names. Collection only: nothing runs."""
from __future__ import annotations

import json
import os
import re


def pytest_collection_finish(session) -> None:
    tied = []
    for item in session.items:
        for mark in item.iter_markers("xfail"):
            found = re.match(r"GAPS\.md (G\d+):", str(mark.kwargs.get("reason", "")))
            if found:
                tied.append({"row": found.group(1), "test": item.nodeid})
    with open(os.environ["GAP_ROWS_OUT"], "w") as out:
        out.write("\n".join(json.dumps(t) for t in tied))
