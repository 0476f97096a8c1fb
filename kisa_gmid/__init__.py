"""gm/ID sizing and layout for nanowatt readout amplifiers on SKY130."""

__version__ = "0.1.0"
