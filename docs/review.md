# ELBIQ review table

The project's own table of the design review's findings (the design review of the architecture, by its IDs)
with the test or run that shows each closed, or its status and reason. The second review's cases are in
doc/design_review.rst. Runs are named as the command that made them; "schematic" means the hand-written
SPICE of ip/ with junction areas and estimated wire loads (no block is drawn yet).

| ID | finding | status | shown by |
|---|---|---|---|
