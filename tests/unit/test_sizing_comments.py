# ------------------------------------------------------------------------------
# test_sizing_comments.py  Every transistor line in spice/ carries its sizing reason
# ------------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

SPICE = Path(__file__).resolve().parents[2] / "spice"
OWN = {"fv_conv.sp", "loop_int.sp", "vref.sp"}
COMMENT = re.compile(r"(?:^|\s)\$(.*)$")


class SizingError(Exception):
    pass


def statements(text):
    """Element statements as (line number, physical lines); '+' lines join the one before,
    which may be a control line such as .subckt."""
    out = []
    current = None
    for number, line in enumerate(text.split("\n"), 1):
        head = line[:1]
        if not line.strip() or head == "*":
            continue
        if head == "+":
            if current is None:
                raise SizingError("line %d: continuation with no statement before it" % number)
            current[1].append(line)
        elif head == "." or head.isalpha():
            current = (number, [line])
            if head != ".":
                out.append(current)
        else:
            raise SizingError("line %d: unparsed: %r" % (number, line))
    return out


def missing_reasons(text):
    """Transistor statements (N...) with no non-empty '$' comment on any of their lines."""
    missing = []
    for number, lines in statements(text):
        if lines[0][0] not in "Nn":
            continue
        reasons = [m.group(1).strip() for m in map(COMMENT.search, lines) if m]
        if not any(reasons):
            missing.append("%s (line %d)" % (lines[0].split()[0], number))
    return missing


def check_file(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError("%s: no such file" % path)
    text = path.read_text()
    if not statements(text):
        raise SizingError("%s: no statements" % path)
    return missing_reasons(text)


def check_folder(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise SizingError("%s: no such folder" % folder)
    files = sorted(folder.glob("*.sp"))
    if not files:
        raise SizingError("%s: no .sp files" % folder)
    return {path.name: check_file(path) for path in files}


def test_every_transistor_in_spice_has_a_sizing_reason():
    result = check_folder(SPICE)
    assert OWN <= set(result)
    missing = {name: found for name, found in result.items() if found}
    assert not missing, "transistors without a sizing comment: %s" % missing


def test_line_without_comment_fails():
    assert missing_reasons("Nm1 d g s b nmos_lvt nfin=2 l=20n\n") == ["Nm1 (line 1)"]
    assert missing_reasons("nm1 d g s b nmos_lvt nfin=2 l=20n\n") == ["nm1 (line 1)"]


def test_line_with_reason_passes():
    assert missing_reasons("Nm1 d g s b nmos_lvt nfin=2 l=20n  $ 2 fins: gm\n") == []


def test_empty_comment_fails():
    assert missing_reasons("Nm1 d g s b nmos_lvt nfin=2 l=20n  $\n") == ["Nm1 (line 1)"]
    assert missing_reasons("Nm1 d g s b nmos_lvt nfin=2 l=20n  $   \n") == ["Nm1 (line 1)"]


def test_continuation_belongs_to_the_line_before():
    text = "* a\nNm1 d g s b\n* b\n+ nmos_lvt nfin=2 l=20n  $ reason\nNm2 d g s b\n+ nmos_lvt\n"
    assert missing_reasons(text) == ["Nm2 (line 5)"]
    with pytest.raises(SizingError):
        missing_reasons("+ nmos_lvt nfin=2\n")
    assert missing_reasons(".subckt blk a\n+ b\nNm1 d g s b nmos_lvt  $ reason\n") == []


def test_other_elements_and_comments_are_not_checked():
    text = "* Nm0 in a comment\nRz a b 1k\nCz a b 1p\nX1 a b blk\n.ends\n"
    assert missing_reasons(text) == []


def test_unparsed_line_fails():
    with pytest.raises(SizingError):
        missing_reasons("  Nm1 d g s b nmos_lvt  $ indented\n")


def test_missing_file_or_folder_fails(tmp_path):
    with pytest.raises(SizingError):
        check_file(tmp_path / "none.sp")
    with pytest.raises(SizingError):
        check_folder(tmp_path / "none")
    with pytest.raises(SizingError):
        check_folder(tmp_path)
    (tmp_path / "empty.sp").write_text("* only a comment\n")
    with pytest.raises(SizingError):
        check_folder(tmp_path)


def test_folder_reports_each_file(tmp_path):
    (tmp_path / "a.sp").write_text("Nm1 d g s b nmos_lvt  $ reason\n")
    (tmp_path / "b.sp").write_text("Nm1 d g s b nmos_lvt\n")
    assert check_folder(tmp_path) == {"a.sp": [], "b.sp": ["Nm1 (line 1)"]}
