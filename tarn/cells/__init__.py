# ==============================================================================
# tarn/cells/__init__.py : cell assemblies of the library
# ==============================================================================

from tarn.cells import cfglat, fill, inv, mux4, tap

MODULES = {module.NAME: module for module in (inv, tap, cfglat, mux4, fill)}
ASSEMBLIES = {name: module.build for name, module in MODULES.items()}
