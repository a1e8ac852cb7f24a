# ============================================================================
# test_kit_overlay.py   kit overlay against the installed kit
# ============================================================================

import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
INSTALLED = os.path.join(os.environ.get("KIT_ROOT", "/opt/pdk"), "ihp-sg13g2")
OVERLAY = os.path.join(ROOT, "build/kit/ihp-sg13g2")
MODELS = "libs.tech/ngspice/models"
REPLACED = ["sg13g2_svaricaphv_mod.lib", "sg13g2_svaricaphv_mod_mismatch.lib"]
SCRIPT = os.path.join(ROOT, "kit/kit_overlay.sh")
PATCH = os.path.join(ROOT, "kit/svaricap_dsubw_vj.patch")


def changed_lines(installed, overlay):
    with open(installed) as handle:
        old = handle.read().splitlines()
    with open(overlay) as handle:
        new = handle.read().splitlines()
    assert len(old) == len(new)
    return [(a, b) for a, b in zip(old, new) if a != b]


# ----------------------------------------------------------------------------
# The overlay that make kit built
# ----------------------------------------------------------------------------

def test_overlay_links_everything_else():
    assert os.path.isdir(OVERLAY), "build/kit is missing: run make kit"
    real_folders = {"", "libs.tech", "libs.tech/ngspice", MODELS}
    replaced = {os.path.join(MODELS, name) for name in REPLACED}
    seen = 0
    for folder, subfolders, files in os.walk(OVERLAY):
        relative = os.path.relpath(folder, OVERLAY)
        relative = "" if relative == "." else relative
        assert relative in real_folders
        for name in subfolders + files:
            path = os.path.join(relative, name)
            full = os.path.join(OVERLAY, path)
            if path in real_folders or path in replaced:
                assert not os.path.islink(full)
                continue
            assert os.path.islink(full), path
            assert os.readlink(full) == os.path.join(INSTALLED, path)
            seen += 1
        subfolders[:] = [name for name in subfolders
                         if os.path.join(relative, name) in real_folders]
    assert seen > 20


@pytest.mark.parametrize("name", REPLACED)
def test_overlay_changes_vj_of_dsubw_alone(name):
    changes = changed_lines(os.path.join(INSTALLED, MODELS, name),
                            os.path.join(OVERLAY, MODELS, name))
    assert len(changes) == 1
    old, new = changes[0]
    assert old.startswith(".model dsubw d ")
    assert old.replace(" vj = 0.1 ", " vj = 0.3357 ") == new


# ----------------------------------------------------------------------------
# The script on made-up installed kits
# ----------------------------------------------------------------------------

def fake_kit(tmp_path, card_from, card_to):
    root = tmp_path / "installed"
    models = root / "ihp-sg13g2" / MODELS
    models.mkdir(parents=True)
    (root / "ihp-sg13g2" / "README.md").write_text("kit\n")
    (models / "other.lib").write_text("* other\n")
    for name in REPLACED:
        with open(os.path.join(INSTALLED, MODELS, name)) as handle:
            text = handle.read()
        assert card_from in text
        (models / name).write_text(text.replace(card_from, card_to))
    return root


def run_script(installed, overlay):
    return subprocess.run(["bash", SCRIPT, str(installed), str(overlay), PATCH],
                          capture_output=True, text=True)


def test_old_form_is_patched(tmp_path):
    installed = fake_kit(tmp_path, " vj = 0.1 ", " vj = 0.1 ")
    result = run_script(installed, tmp_path / "overlay")
    assert result.returncode == 0, result.stderr
    for name in REPLACED:
        path = tmp_path / "overlay" / "ihp-sg13g2" / MODELS / name
        assert not path.is_symlink()
        assert " vj = 0.3357 " in path.read_text()
    assert (tmp_path / "overlay" / "ihp-sg13g2" / MODELS / "other.lib").is_symlink()


def test_fixed_form_is_linked(tmp_path):
    installed = fake_kit(tmp_path, " vj = 0.1 ", " vj = 0.3357 ")
    result = run_script(installed, tmp_path / "overlay")
    assert result.returncode == 0, result.stderr
    for name in REPLACED:
        path = tmp_path / "overlay" / "ihp-sg13g2" / MODELS / name
        assert path.is_symlink()


def test_other_form_stops(tmp_path):
    installed = fake_kit(tmp_path, " vj = 0.1 ", " vj = 0.2 ")
    result = run_script(installed, tmp_path / "overlay")
    assert result.returncode != 0
    assert "neither" in result.stderr


def test_missing_kit_stops(tmp_path):
    result = run_script(tmp_path / "nokit", tmp_path / "overlay")
    assert result.returncode != 0
    assert "no ihp-sg13g2 models" in result.stderr
