"""The sign-off CLI: exit status follows the checks."""
import uuid
from pathlib import Path

from iris_weave.signoff.__main__ import main

INV = "sky130_fd_sc_hd__inv_1"
CDL = Path(__file__).parent / "cases/signoff/sky130_fd_sc_hd__inv_1.cdl"


def test_cli_lvs_pass_and_xor_fail_on_kit_cell(capsys):
    w = f"test_cli_{uuid.uuid4().hex[:8]}"
    assert main(["lvs", INV, "--kit", "--cdl", str(CDL), "--work", w]) == 0
    assert "lvs: MATCH" in capsys.readouterr().out
    # a kit cell is in the kit: the XOR check must fail
    assert main(["xor", INV, "--kit", "--work", w]) == 1
    assert INV in capsys.readouterr().out


def test_cli_missing_gds_is_error(capsys, tmp_path):
    assert main(["magic-drc", INV, "--gds", str(tmp_path / "none.gds")]) == 2
    assert "none.gds" in capsys.readouterr().err
