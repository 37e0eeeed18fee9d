* A kit without its capacitor parameters
