# TIMESAR model
