"""Figures of a coherent sine record: the bitstream's spectrum and int1's charge balance."""
import sys

from nyadel import charge, spectrum


def main():
    status = spectrum.main()
    return max(status, charge.main([]))


if __name__ == "__main__":
    sys.exit(main())
