"""fmx12t: a 12-track SKY130 standard-cell library."""
