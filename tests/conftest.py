import os

import pytest

os.environ.setdefault("PDK_ROOT", "/opt/pdk")


@pytest.fixture(scope="session")
def tech():
    from nemprim import Tech
    return Tech.sg13g2()
