import pytest

from egcarry import cli
from egcarry.adders.command import AdderError, run
from egcarry.adders.graph import WidthError
from egcarry.cells import CELLS

CORNERS = "typ_nom_25,slow_nom_125"


def libraries(build, corner, leave_out=()):
    """Stand-in per-cell files and a combined file: the command checks their presence first."""
    folder = build / "lib" / corner
    folder.mkdir(parents=True)
    for name in CELLS:
        if name not in leave_out:
            (folder / f"{name}.lib").write_text("library (x) { }\n")
    (build / "lib" / f"egcarry_{corner}.lib").write_text("library (x) { }\n")


# A CORNER WITH A CELL LEFT OUT
# The command fails by the cell's name and the corner before it writes or runs anything, whichever
# of the declared corners lacks it (design review, finding 10).
@pytest.mark.parametrize("lacking", ["typ_nom_25", "slow_nom_125"])
def test_corner_missing_a_cell(tmp_path, lacking):
    for corner in CORNERS.split(","):
        libraries(tmp_path, corner, ("sg13g2_mux2_1",) if corner == lacking else ())
    with pytest.raises(AdderError, match=f"corner {lacking} has no written library of sg13g2_mux2_1"):
        run(32, CORNERS.split(","), tmp_path)
    assert not (tmp_path / "adders").exists()


def test_corner_without_combined_library(tmp_path):
    libraries(tmp_path, "typ_nom_25")
    (tmp_path / "lib" / "egcarry_typ_nom_25.lib").unlink()
    with pytest.raises(AdderError, match="no .*egcarry_typ_nom_25.lib: run 'egcarry liberty'"):
        run(8, ["typ_nom_25"], tmp_path)


@pytest.mark.parametrize("width", [12, 128])
def test_width_refused(tmp_path, width):
    with pytest.raises(WidthError):
        run(width, ["typ_nom_25"], tmp_path)


@pytest.mark.parametrize("words, says", [
    (["--width", "12"], "12"),
    (["--width", "3x"], "--width '3x' is not a whole number of bits"),
    (["--width", "32", "--corners", ""], "--corners names no corner"),
])
def test_command_refuses(tmp_path, capsys, words, says):
    arguments = ["--corners", "typ_nom_25"] if "--corners" not in words else []
    code = cli.main(["--build", str(tmp_path / "build"), "adders", *words, *arguments])
    assert code == 1
    assert says in capsys.readouterr().err
    assert not (tmp_path / "build" / "adders").exists()
