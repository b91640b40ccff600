"""Texvell tunable continuous-time low-pass filter."""
