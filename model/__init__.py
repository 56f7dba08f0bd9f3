"""The error-and-noise model of tabard-upmix (numpy, scipy, scikit-rf), fed by block runs at the corner."""
