# bigcopier
