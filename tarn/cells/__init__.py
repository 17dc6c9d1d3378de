# ==============================================================================
# tarn/cells/__init__.py : cell assemblies of the library
# ==============================================================================

from tarn.cells import inv, mux4, tap

MODULES = {module.NAME: module for module in (inv, mux4, tap)}
ASSEMBLIES = {name: module.build for name, module in MODULES.items()}
