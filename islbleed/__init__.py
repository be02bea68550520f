"""islbleed mixer measurement library."""
