"""URBIS converter support code."""
