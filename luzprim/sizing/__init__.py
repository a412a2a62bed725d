"""Device sizing from swept gm/ID tables of the kit's MOS models."""
