import os
from contextlib import contextmanager

from .flow import FlowError

VARIABLE = "PAVTFIT_SCHEDULER"


def scheduler_address(option=None):
    """The --scheduler option, else PAVTFIT_SCHEDULER, else None for the local pool."""
    if option is not None:
        return option
    return os.environ.get(VARIABLE) or None


def connect(address):
    """A Dask client of the scheduler at address."""
    from distributed import Client
    from distributed.comm import get_address_host_port

    # A Client made from a garbled address fails only after it has started, and its
    # half-built object then prints a traceback at exit, so the address is parsed first.
    try:
        get_address_host_port(address)
    except ValueError as error:
        raise FlowError(f"scheduler address {address!r} is malformed ({error})")
    try:
        return Client(address, set_as_default=False)
    except (OSError, ValueError) as error:
        raise FlowError(f"no Dask scheduler at {address} ({error})")


@contextmanager
def executor(address):
    """A client of the scheduler at address for the length of the block, or None without one."""
    if address is None:
        yield None
        return
    client = connect(address)
    try:
        yield client
    finally:
        client.close()
