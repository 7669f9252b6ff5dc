"""Truldi: design, pulse fit and z-domain figures of the IF channel filter."""
