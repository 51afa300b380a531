"""Every script stops with one line on stderr when one of its files is damaged."""
import shutil

import pytest

from cases import generate

CASES = [
    ("tune", generate.tune_case, "tune_b3_v1.txt"),
    ("startup", generate.startup_case, "startup.txt"),
    ("idd", generate.idd_case, "idd_top.txt"),
    ("pushing", generate.pushing_case, "push_lo.txt"),
]


def damage(path, how):
    lines = path.read_text().splitlines()
    middle = len(lines) // 2
    if how == "text":
        lines[middle] = lines[middle].replace(" ", " ngspice ", 1)
    elif how == "nan":
        lines[middle] = lines[middle].rsplit(" ", 1)[0] + " nan"
    elif how == "time":
        lines[middle], lines[middle + 1] = lines[middle + 1], lines[middle]
    elif how == "cut":
        lines = lines[:middle] + [lines[middle][:20]]
    else:
        lines = []
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture(scope="module")
def pristine(tmp_path_factory):
    """Each case written once, then linked file by file into each test's folder."""
    folders = {}
    for name, write, _ in CASES:
        folders[name] = tmp_path_factory.mktemp(name)
        write(str(folders[name]))
    return folders


@pytest.mark.parametrize("how", ["text", "nan", "time", "cut", "empty"])
@pytest.mark.parametrize("name, target", [(case[0], case[2]) for case in CASES],
                         ids=[case[0] for case in CASES])
def test_damaged_file_fails(script, tmp_path, pristine, name, target, how):
    for path in pristine[name].iterdir():
        if path.name == target:
            shutil.copy(path, tmp_path / target)
        else:
            (tmp_path / path.name).symlink_to(path)
    damage(tmp_path / target, how)
    code, result, error = script(name, tmp_path)
    assert code != 0 and not result
    assert error.count("\n") == 1 and f": {target}: " in error
