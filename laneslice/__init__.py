"""laneslice: a 12-track static CMOS cell library for IHP SG13G2, generated from each cell's Boolean function."""
