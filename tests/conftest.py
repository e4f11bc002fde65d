import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest


@pytest.fixture(autouse=True)
def _kit_present():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set; the tests read rules from the sky130A kit")


@pytest.fixture(autouse=True, scope="session")
def _kit_spiceinit(tmp_path_factory):
    # ngspice must run in the kit's compatibility mode (ngbehavior=hsa), as it does under signoff,
    # or the same deck reads a few percent apart; a copy of the kit's spinit is read as .spiceinit
    if os.environ.get("SPICE_USERINIT_DIR"):
        yield
        return
    spinit = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "ngspice", "spinit")
    if not os.path.isfile(spinit):
        pytest.fail(f"{spinit} is missing; the tests run ngspice with the kit's initialisation")
    folder = tmp_path_factory.mktemp("spiceinit")
    shutil.copyfile(spinit, folder / ".spiceinit")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    yield
    del os.environ["SPICE_USERINIT_DIR"]


@pytest.fixture(scope="session")
def vco_build(tmp_path_factory):
    """A folder whose build/ holds the coil and the vco_core schematic, as make spice writes them."""
    root = tmp_path_factory.mktemp("vco")
    project = Path(__file__).resolve().parent.parent
    environment = dict(os.environ, PYTHONPATH=str(project), OMP_NUM_THREADS="1")
    for module in ("becket_coil.inductor.generate", "becket_coil.cells.vco"):
        done = subprocess.run([sys.executable, "-m", module, "--build", str(root / "build")], cwd=project,
                              env=environment, capture_output=True, text=True, timeout=300)
        assert done.returncode == 0, done.stderr
    return root


@pytest.fixture(scope="session")
def pair_layout(tmp_path_factory):
    """nmos_xpair drawn once a session for each size asked for, as (gds, floorplan)."""
    from becket_coil.cells import pair
    from becket_coil.cells.vco import VcoParams

    built = {}

    def build(params=VcoParams()):
        if params not in built:
            name = f"pair_w{params.pair_w:g}_nf{params.pair_nf}"
            built[params] = pair.build(params, tmp_path_factory.mktemp(name))
        return built[params]
    return build


@pytest.fixture(scope="session")
def bank_layout(tmp_path_factory):
    """cap_bank drawn once a session at the default sizes, as (gds, floorplan)."""
    from becket_coil.cells import bank
    return bank.build(build_dir=tmp_path_factory.mktemp("bank"))


@pytest.fixture(scope="session")
def varactor_layout(tmp_path_factory):
    """The varactor pair drawn once a session at the default sizes, as (gds, floorplan)."""
    from becket_coil.cells import varactor
    return varactor.build(build_dir=tmp_path_factory.mktemp("varactor"))
