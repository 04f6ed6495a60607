"""Simulation measurements"""

import argparse


class MeasureError(Exception):
    """A measurement that cannot be made."""


class ArgumentParser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)
