"""Layout primitives and sensor-tile blocks for the IHP SG13G2 3.3 V devices."""
