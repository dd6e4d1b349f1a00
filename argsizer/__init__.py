"""argsizer: burst-buffer compiler for the SG13G2 always-on domain."""

__version__ = "0.1.0"
