import shutil

import pytest

from gomrail.lvs import main


def extract_folder(tmp_path, cases, case, config="gomrail_clamp", cell="gomrail_clamp"):
    folder = tmp_path / f"{config}.extract.{cell}"
    (folder / "cells" / cell).mkdir(parents=True)
    if case:
        shutil.copy(cases / case, folder / "cells" / cell / "netgen.out")
    return folder


def run(capsys, *folders):
    code = main([str(folder) for folder in folders])
    out, err = capsys.readouterr()
    return code, out, err


def test_matched(tmp_path, capsys, cases):
    code, out, _ = run(capsys, extract_folder(tmp_path, cases, "lvs_match.out", "gomrail_macro", "gomrail"))
    assert code == 0 and out == "gomrail: matched (Circuits match uniquely.)\n"


@pytest.mark.parametrize("case, words", [
    ("lvs_mismatch.out", "Netlists do not match."),
    ("lvs_property.out", "Circuits match uniquely. Property errors were found."),
])
def test_not_matched(tmp_path, capsys, cases, case, words):
    code, out, _ = run(capsys, extract_folder(tmp_path, cases, case))
    assert code == 1 and out == f"gomrail_clamp: not matched ({words})\n"


@pytest.mark.parametrize("order", [("match", "miss"), ("miss", "match")])
def test_one_miss_of_two(tmp_path, capsys, cases, order):
    folders = {"match": extract_folder(tmp_path, cases, "lvs_match.out", "gomrail_bias", "gomrail_bias"),
               "miss": extract_folder(tmp_path, cases, "lvs_mismatch.out", "gomrail_driver", "gomrail_driver")}
    code, out, _ = run(capsys, *(folders[name] for name in order))
    assert code == 1
    assert "gomrail_bias: matched" in out and "gomrail_driver: not matched" in out


def test_missing_report(tmp_path, capsys, cases):
    code, out, err = run(capsys, extract_folder(tmp_path, cases, None))
    assert code == 1 and not out and "gomrail_clamp: cannot read" in err


@pytest.mark.parametrize("text, cause", [
    ("Netlists match uniquely.\n", "holds no final result"),
    ("Final result:\n.\n", "final result of"),
])
def test_unreadable_report(tmp_path, capsys, cases, text, cause):
    folder = extract_folder(tmp_path, cases, None)
    (folder / "cells" / "gomrail_clamp" / "netgen.out").write_text(text)
    code, out, err = run(capsys, folder)
    assert code == 1 and not out and cause in err


def test_not_an_extract_folder(tmp_path, capsys):
    code, _, err = run(capsys, tmp_path)
    assert code == 1 and "is not a folder of signoff extract" in err
