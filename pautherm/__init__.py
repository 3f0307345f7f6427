"""pautherm measurement scripts and behavioural model."""
