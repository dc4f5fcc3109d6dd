# ==============================================================================
# bringup.py               ctypes binding of the C bring-up code
# ==============================================================================

import ctypes
import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SOURCE = os.path.join(ROOT, "sw", "calring.c")
HEADER = os.path.join(ROOT, "sw", "calring.h")

OK = 0
ERR_ARGUMENT = -1
ERR_ID = -2
ERR_BUS = -3
ERR_LOCK_TIMEOUT = -4
ERR_CAL_FAILED = -5
ERR_NO_REFERENCE = -6

STATUS_LOCK = 1 << 0
STATUS_CAL_DONE = 1 << 1
STATUS_CAL_FAIL = 1 << 2
STATUS_LOR = 1 << 3
STATUS_BUSY = 1 << 4

READ32 = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint32,
                          ctypes.POINTER(ctypes.c_uint32))
WRITE32 = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint32,
                           ctypes.c_uint32)


class Device(ctypes.Structure):
    _fields_ = [
        ("read32", READ32),
        ("write32", WRITE32),
        ("context", ctypes.c_void_p),
        ("poll_limit", ctypes.c_uint32),
        ("polls", ctypes.c_uint32),
        ("status", ctypes.c_uint32),
    ]


# ------------------------------------------------------------------------------
# Build and load
# ------------------------------------------------------------------------------

def build(folder):
    """Compile the bring-up code into folder/libcalring.so and return its path."""
    os.makedirs(folder, exist_ok=True)
    library = os.path.join(folder, "libcalring.so")
    subprocess.run(["gcc", "-O2", "-Wall", "-Wextra", "-Werror", "-std=c99",
                    "-fPIC", "-shared", "-o", library, SOURCE], check=True)
    return library


def load(path):
    library = ctypes.CDLL(path)
    device = ctypes.POINTER(Device)
    unsigned = ctypes.POINTER(ctypes.c_uint32)
    signatures = {
        "calring_init": [device, READ32, WRITE32, ctypes.c_void_p],
        "calring_check_id": [device],
        "calring_power_up": [device, ctypes.c_uint32, ctypes.c_uint32],
        "calring_wait_lock": [device],
        "calring_set_ratio": [device, ctypes.c_uint32, ctypes.c_uint32],
        "calring_restart": [device],
        "calring_read_status": [device, unsigned],
        "calring_read_band": [device, unsigned],
        "calring_read_count": [device, unsigned],
        "calring_read_verify_count": [device, unsigned],
        "calring_check_reference": [device],
        "calring_clear_reference": [device],
        "calring_power_down": [device],
    }
    for name, arguments in signatures.items():
        function = getattr(library, name)
        function.argtypes = arguments
        function.restype = ctypes.c_int
    library.calring_error_name.argtypes = [ctypes.c_int]
    library.calring_error_name.restype = ctypes.c_char_p
    return library


# ------------------------------------------------------------------------------
# Device bound to Python bus functions
# ------------------------------------------------------------------------------

class BringUp:
    """The C bring-up code bound to read(offset) -> (error, value) and
    write(offset, value) -> error, both plain blocking Python callables."""

    def __init__(self, library, read, write):
        self.library = library
        self.device = Device()
        self.error = None

        # An exception cannot cross the C code, so it is kept, the access
        # answers as refused, and call() raises it afterwards.
        def read32(_context, offset, value):
            try:
                error, word = read(offset)
                value[0] = word & 0xFFFFFFFF
                return 1 if error else 0
            except Exception as exception:
                self.error = self.error or exception
                value[0] = 0
                return 1

        def write32(_context, offset, value):
            try:
                return 1 if write(offset, value) else 0
            except Exception as exception:
                self.error = self.error or exception
                return 1

        # Keep the callbacks alive as long as the device
        self._read32 = READ32(read32)
        self._write32 = WRITE32(write32)
        result = library.calring_init(ctypes.byref(self.device), self._read32,
                                      self._write32, None)
        if result != OK:
            raise RuntimeError("calring_init returned %d" % result)

    def name(self, result):
        return self.library.calring_error_name(result).decode()

    def call(self, function, *arguments):
        self.error = None
        result = getattr(self.library, "calring_" + function)(ctypes.byref(self.device), *arguments)
        if self.error is not None:
            raise self.error
        return result

    def read_value(self, function):
        value = ctypes.c_uint32(0)
        result = self.call(function, ctypes.byref(value))
        return result, value.value

    @property
    def polls(self):
        return self.device.polls

    @property
    def status(self):
        return self.device.status

    @property
    def poll_limit(self):
        return self.device.poll_limit

    @poll_limit.setter
    def poll_limit(self, limit):
        self.device.poll_limit = limit
