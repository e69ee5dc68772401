"""sutmirrorlib: current-mode analog computing cells drawn with klayout.db."""
