"""The routed block: readers of the flow's logs."""
