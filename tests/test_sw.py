# ==============================================================================
# test_sw.py               Bring-up code against a scripted register file
# ==============================================================================

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests", "logic"))

import bringup  # noqa: E402

ID_VALUE = 0x43414C31
LOCKED = bringup.STATUS_LOCK | bringup.STATUS_CAL_DONE


class Registers:
    """Register file whose STATUS reads follow a script, then hold its last word."""

    def __init__(self, script, identifier=ID_VALUE, refuse_all=False):
        self.script = list(script)
        self.identifier = identifier
        self.refuse_all = refuse_all
        self.control = 0
        self.divn = 32
        self.writes = []
        self.status_reads = 0

    def read(self, offset):
        if offset == 0x14:
            return False, self.identifier
        if offset == 0x00:
            return False, self.control
        if offset == 0x04:
            return False, self.divn
        if offset == 0x08:
            self.status_reads += 1
            word = self.script.pop(0) if len(self.script) > 1 else self.script[0]
            return False, word
        if offset == 0x0C:
            return False, 0xFFFFFF00 | 41
        if offset == 0x10:
            return False, 16
        if offset == 0x18:
            return False, 0xFFFFFF00 | 63
        return True, 0

    def write(self, offset, value):
        self.writes.append((offset, value))
        if self.refuse_all:
            return True
        if offset == 0x04:
            if value < 16 or value > 63:
                return True
            self.divn = value
        elif offset == 0x00:
            if (value >> 2) & 3 == 3:
                return True
            self.control = value & ~2
        return False


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return bringup.load(bringup.build(str(tmp_path_factory.mktemp("sw"))))


def device(library, registers):
    return bringup.BringUp(library, registers.read, registers.write)


# ------------------------------------------------------------------------------
# Power up
# ------------------------------------------------------------------------------

def test_power_up_locks(library):
    registers = Registers([bringup.STATUS_BUSY] * 5 + [0, LOCKED])
    bring = device(library, registers)
    assert bring.call("power_up", 24, 1) == bringup.OK
    assert bring.polls == 7
    assert registers.writes == [(0x04, 24), (0x08, bringup.STATUS_LOR), (0x00, 0b0101)]


def test_wrong_identifier_writes_nothing(library):
    registers = Registers([LOCKED], identifier=0x43414C32)
    bring = device(library, registers)
    assert bring.call("power_up", 32, 0) == bringup.ERR_ID
    assert registers.writes == []


@pytest.mark.parametrize("n, post", [(15, 0), (0, 0), (64, 0), (80, 0), (0xFFFFFFFF, 0), (32, 3)])
def test_bad_argument_writes_nothing(library, n, post):
    registers = Registers([LOCKED])
    bring = device(library, registers)
    assert bring.call("power_up", n, post) == bringup.ERR_ARGUMENT
    assert registers.writes == []


def test_refused_write(library):
    registers = Registers([LOCKED], refuse_all=True)
    bring = device(library, registers)
    assert bring.call("power_up", 32, 0) == bringup.ERR_BUS
    assert len(registers.writes) == 1


# ------------------------------------------------------------------------------
# Waits
# ------------------------------------------------------------------------------

def test_lock_timeout_is_bounded(library):
    registers = Registers([bringup.STATUS_BUSY])
    bring = device(library, registers)
    bring.poll_limit = 100
    assert bring.call("power_up", 32, 0) == bringup.ERR_LOCK_TIMEOUT
    assert registers.status_reads == 100


def test_failed_calibration(library):
    registers = Registers([bringup.STATUS_BUSY, bringup.STATUS_CAL_FAIL])
    bring = device(library, registers)
    assert bring.call("power_up", 48, 0) == bringup.ERR_CAL_FAILED


def test_stale_status_under_busy_is_ignored(library):
    # A lock bit read together with busy belongs to the old request
    registers = Registers([bringup.STATUS_BUSY | LOCKED, bringup.STATUS_CAL_FAIL])
    bring = device(library, registers)
    assert bring.call("power_up", 48, 0) == bringup.ERR_CAL_FAILED


def test_loss_of_reference_ends_wait(library):
    registers = Registers([bringup.STATUS_BUSY, bringup.STATUS_BUSY | bringup.STATUS_LOR])
    bring = device(library, registers)
    assert bring.call("power_up", 32, 0) == bringup.ERR_NO_REFERENCE
    assert bring.polls == 2


def test_check_and_clear_reference(library):
    registers = Registers([LOCKED | bringup.STATUS_LOR, LOCKED])
    bring = device(library, registers)
    assert bring.call("check_reference") == bringup.ERR_NO_REFERENCE
    assert bring.call("clear_reference") == bringup.OK
    assert registers.writes == [(0x08, bringup.STATUS_LOR)]


# ------------------------------------------------------------------------------
# New ratio
# ------------------------------------------------------------------------------

def test_set_ratio_writes_post_then_n(library):
    registers = Registers([bringup.STATUS_BUSY, LOCKED])
    registers.control = 1
    bring = device(library, registers)
    assert bring.call("set_ratio", 20, 2) == bringup.OK
    assert registers.writes == [(0x00, 0b1001), (0x04, 20)]


def test_set_ratio_same_post_writes_n_only(library):
    registers = Registers([LOCKED])
    registers.control = 0b1001
    bring = device(library, registers)
    assert bring.call("set_ratio", 28, 2) == bringup.OK
    assert registers.writes == [(0x04, 28)]


def test_set_ratio_needs_enable(library):
    registers = Registers([LOCKED])
    bring = device(library, registers)
    assert bring.call("set_ratio", 28, 0) == bringup.ERR_ARGUMENT
    assert registers.writes == []


def test_band_is_masked(library):
    bring = device(library, Registers([LOCKED]))
    assert bring.read_value("read_band") == (bringup.OK, 41)


def test_verify_count_reads_vcount(library):
    # COUNT holds a lock window by the time software reads it
    bring = device(library, Registers([LOCKED]))
    assert bring.read_value("read_verify_count") == (bringup.OK, 63)
    assert bring.read_value("read_count") == (bringup.OK, 16)


def test_error_names_are_distinct(library):
    bring = device(library, Registers([LOCKED]))
    names = [bring.name(code) for code in range(0, -7, -1)]
    assert len(set(names)) == 7
    assert bring.name(-99) == "unknown"


def test_bus_exception_reaches_the_caller(library):
    def broken(offset):
        raise RuntimeError("prdata unknown")

    bring = bringup.BringUp(library, broken, lambda offset, value: False)
    with pytest.raises(RuntimeError, match="prdata unknown"):
        bring.call("check_id")
