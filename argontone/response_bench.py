"""Command bench `response`: IN to OUT at code 32 at the corner's supply and temperature."""

from . import spice, trim
from .trim_bench import response


def main():
    figures = response("response", trim.MID_CODE, None, None)
    print(f"f0_mhz = {figures['f0'] / 1e6:.5f}")
    print(f"gain_f0 = {figures['gain']:.5f}")
    print(f"bandwidth_mhz = {figures['bandwidth'] / 1e6:.5f}")
    print(f"q = {figures['q']:.4f}")


if __name__ == "__main__":
    spice.command("response", main)
