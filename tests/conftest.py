import os
from pathlib import Path

import pytest

os.environ.setdefault("PDK_ROOT", "/opt/pdk")

MODELS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


@pytest.fixture(scope="session")
def tech():
    from nemprim import Tech
    return Tech.sg13g2()


@pytest.fixture(scope="session")
def composed_slice(tmp_path_factory, tech):
    """The selective slice with its leaves, as the benches load it."""
    from nemprim import blocks
    path = tmp_path_factory.mktemp("slice") / "nbl_slice.sim.spice"
    path.write_text(blocks.nbl_slice(tech).netlist(leaves=True))
    return path


def corner_header(folder, mos="tt", cap="typ", temperature=27):
    """A header as signoff writes one, for benches run outside signoff."""
    path = Path(folder) / "header.spice"
    path.write_text("\n".join([f"* {mos} {temperature} C", f".lib {MODELS / 'cornerMOSlv.lib'} mos_{mos}",
                               f".lib {MODELS / 'cornerCAP.lib'} cap_{cap}", f".temp {temperature}",
                               ".param vdd=0.9", ""]))
    return path
