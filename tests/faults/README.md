# Planted faults

This folder will hold the patches of the planted faults, each a deliberate test bug that `signoff run` plants in a copy of the project. None is built yet. signoff/pending lists them as unbuilt:fault rows.
