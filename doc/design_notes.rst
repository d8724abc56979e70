.. ------------------------------------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ------------------------------------------------------------------------------------------------

==========================
antler_buffer design notes
==========================

Each note records a failure met while designing, what caused it, and what fixed it. Figures are
from the schematic unless a note says otherwise, and each names the run that showed it.

