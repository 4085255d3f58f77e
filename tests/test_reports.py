"""Readers of the op report."""

import pytest

from jerlo import opreport
from jerlo.measure import MeasureError

QUANTITIES = opreport.QUANTITIES


def device_lines(path, quantities=QUANTITIES, value="1.5e-06"):
    return "\n".join(f"@n.xdut.xcore.{path}.nsg13_hv_pmos[{quantity}] = {value}" for quantity in quantities)


def test_devices_read_by_path(tmp_path):
    (tmp_path / "devices.txt").write_text(device_lines("xota.xmin_p") + "\n" + device_lines("xota.xmtail", value="2e-6"))
    devices = opreport.read_devices(tmp_path / "devices.txt")
    assert devices["xota.xmin_p"]["gm"] == pytest.approx(1.5e-6)
    assert devices["xota.xmtail"]["ids"] == pytest.approx(2e-6)


def test_devices_garbled_line_fails(tmp_path):
    (tmp_path / "devices.txt").write_text(device_lines("xota.xmin_p") + "\nError: no such vector\n")
    with pytest.raises(MeasureError, match="unread line"):
        opreport.read_devices(tmp_path / "devices.txt")


def test_devices_missing_quantity_fails(tmp_path):
    (tmp_path / "devices.txt").write_text(device_lines("xota.xmin_p", QUANTITIES[:-1]))
    with pytest.raises(MeasureError, match="lacks cdd"):
        opreport.read_devices(tmp_path / "devices.txt")


def test_devices_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        opreport.read_devices(tmp_path / "devices.txt")
