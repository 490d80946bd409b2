"""Python model of the lane, built from block simulations at one corner."""
