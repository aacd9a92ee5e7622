# handoff-mirror model
