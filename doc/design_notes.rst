.. ============================================================================
.. design_notes.rst : design failures met, with causes and fixes
.. ============================================================================

ATALF design notes
==================

Each entry records one failure met while the circuits were designed: what
failed, its cause and its fix. Figures name the run that produced them and are
from the schematic unless stated.

