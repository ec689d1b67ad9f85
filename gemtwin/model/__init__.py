# ----------------------------------------------------------------------------
# __init__.py : lane receive model from block runs
# ----------------------------------------------------------------------------
from gemtwin.model.pulses import UI, ModelError, Pulse
from gemtwin.model.receiver import Receiver


def build(setup, log=None):
    """Make the block runs at the corner of `setup` and return its Receiver.

    log, if given, is called with a line of text after each group of runs.
    """
    from gemtwin.model.blocks import build_receiver
    return build_receiver(setup, log)


__all__ = ["UI", "ModelError", "Pulse", "Receiver", "build"]
