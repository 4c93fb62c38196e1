# okesigma loop scripts
