# -----------------------------------------------------------------------------
# test_make.py
# Make targets against a broken or missing kit
# -----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys

import pytest

ROOT     = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT      = os.path.join(KIT_ROOT, "ihp-sg13g2")
MODELS   = ("libs.tech", "ngspice", "models")
TIMEOUT  = 120


# ---------------------------------------------------------------- fixtures
def kit_without_models(folder):
    """Links to the real kit, less its ngspice models."""
    if not os.path.isdir(os.path.join(KIT, *MODELS)):
        pytest.fail(f"the real kit has no ngspice models at {os.path.join(KIT, *MODELS)} (PDK_ROOT)")
    folder.mkdir()
    source, target = KIT, folder / "ihp-sg13g2"
    for depth, name in enumerate(MODELS):
        target.mkdir()
        for entry in sorted(os.listdir(source)):
            if entry != name:
                os.symlink(os.path.join(source, entry), target / entry)
        if depth < len(MODELS) - 1:
            source, target = os.path.join(source, name), target / name
    return folder


def project_copy(folder):
    """The tracked files, with the test's own Python environment linked in."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    for path in filter(None, listed.decode().split("\0")):
        if os.path.isfile(os.path.join(ROOT, path)):
            (folder / path).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(os.path.join(ROOT, path), folder / path)
    if sys.prefix == sys.base_prefix:
        pytest.fail("the tests must run from the project's environment build/venv")

    # Linked entries of the environment, with a stamp of the copy's own, so
    # that make neither installs into the work tree nor builds a new one
    environment = folder / "build" / "venv"
    environment.mkdir(parents=True)
    for entry in os.listdir(sys.prefix):
        if entry != "installed":
            os.symlink(os.path.join(sys.prefix, entry), environment / entry)
    (environment / "installed").touch()
    return folder


def make(folder, *goals, kit):
    environment = {key: value for key, value in os.environ.items() if not key.startswith(("MAKE", "MFLAGS"))}
    environment.update(PDK_ROOT=str(kit), JOBS="1", PYTHONDONTWRITEBYTECODE="1")
    return subprocess.run(["make", *goals], cwd=folder, env=environment, capture_output=True, text=True,
                          timeout=TIMEOUT)


# ---------------------------------------------------------------- shell flags
@pytest.mark.parametrize("recipe", [
    "false | cat",
    "for word in bad good; do test $$word = good; done",
    "for word in bad good; do test $$word = good | cat; done",
])
def test_failing_stage_fails_the_recipe(tmp_path, recipe):
    shutil.copy2(os.path.join(ROOT, "Makefile"), tmp_path / "Makefile")
    result = make(tmp_path, "--eval", f"probe:\n\t{recipe}\n", "probe", kit=KIT_ROOT)
    assert result.returncode != 0, result.stdout + result.stderr


def test_passing_recipe_passes(tmp_path):
    shutil.copy2(os.path.join(ROOT, "Makefile"), tmp_path / "Makefile")
    result = make(tmp_path, "--eval", "probe:\n\tfor word in one two; do test -n $$word | cat; done\n", "probe",
                  kit=KIT_ROOT)
    assert result.returncode == 0, result.stdout + result.stderr


# ---------------------------------------------------------------- run name
def test_run_name_is_the_commit_despite_a_tag(tmp_path):
    shutil.copy2(os.path.join(ROOT, "Makefile"), tmp_path / "Makefile")
    git = ["git", "-c", "user.name=labsqd", "-c", "user.email=labsqd@localhost"]
    subprocess.run(git + ["init", "-q"], cwd=tmp_path, check=True)
    subprocess.run(git + ["add", "Makefile"], cwd=tmp_path, check=True)
    subprocess.run(git + ["commit", "-q", "-m", "probe"], cwd=tmp_path, check=True)
    subprocess.run(git + ["tag", "-a", "probe-tag", "-m", "probe"], cwd=tmp_path, check=True)
    commit = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=tmp_path, capture_output=True,
                            text=True, check=True).stdout.strip()

    result = make(tmp_path, "--eval", "probe:\n\t@echo \"$(RUN_NAME)\"\n", "probe", kit=KIT_ROOT)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip() == commit

    (tmp_path / "Makefile").write_text((tmp_path / "Makefile").read_text() + "\n")
    result = make(tmp_path, "--eval", "probe:\n\t@echo \"$(RUN_NAME)\"\n", "probe", kit=KIT_ROOT)
    assert result.stdout.strip() == f"{commit}-dirty", result.stdout + result.stderr


# ---------------------------------------------------------------- kit
def test_design_check_fails_on_a_kit_without_models(tmp_path):
    kit = kit_without_models(tmp_path / "kit")
    project = project_copy(tmp_path / "project")
    result = make(project, "port", kit=kit)
    output = result.stdout + result.stderr
    assert result.returncode != 0, output
    assert "ngspice/models" in output, output
    assert "make: failed" in output, output
    assert os.path.isfile(project / "build" / "port" / "port.log")


def test_wrong_kit_stops_before_build_is_touched(tmp_path):
    project = project_copy(tmp_path / "project")
    layout = project / "build" / "layout"
    layout.mkdir(parents=True)
    (layout / "core.gds").write_bytes(b"last good layout")
    missing = tmp_path / "nokit"

    for goal in ("all", "layout", "window"):
        result = make(project, goal, kit=missing)
        assert result.returncode != 0, result.stdout + result.stderr
        assert "PDK_ROOT" in result.stderr and str(missing / "ihp-sg13g2") in result.stderr, result.stderr
        assert (layout / "core.gds").read_bytes() == b"last good layout"
        assert sorted(os.listdir(project / "build")) == ["layout", "venv"]
