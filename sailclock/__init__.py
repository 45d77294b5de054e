"""sailclock bench tools."""
