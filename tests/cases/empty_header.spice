* no models: the known loop has only ideal elements
