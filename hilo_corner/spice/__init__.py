"""The ngspice side: one libngspice session per worker, decks from templates, a cache by deck hash."""
