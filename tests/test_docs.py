import io
from pathlib import Path

import docutils.core
import pytest

DOCS = sorted((Path(__file__).resolve().parents[1] / "doc").glob("*.rst"))


def test_every_note_is_found():
    assert {path.name for path in DOCS} >= {"design_review.rst", "method_release1.rst", "method_release2.rst"}


@pytest.mark.parametrize("path", DOCS, ids=[path.name for path in DOCS])
def test_note_parses_without_a_warning(path):
    messages = io.StringIO()
    docutils.core.publish_doctree(path.read_text(), source_path=str(path),
                                  settings_overrides={"warning_stream": messages, "report_level": 2})
    assert messages.getvalue() == ""


def test_broken_note_is_caught():
    messages = io.StringIO()
    docutils.core.publish_doctree("A |Vds| term\n", settings_overrides={"warning_stream": messages, "report_level": 2})
    assert "Undefined substitution" in messages.getvalue()
