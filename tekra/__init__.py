"""Fit, estimator and SNDR measurement for the Tekra control-bounded converter."""
