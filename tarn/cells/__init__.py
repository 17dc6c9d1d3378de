# ==============================================================================
# tarn/cells/__init__.py : cell assemblies of the library
# ==============================================================================

from tarn.cells import cfglat, inv, mux4, tap

MODULES = {module.NAME: module for module in (inv, tap, cfglat, mux4)}
ASSEMBLIES = {name: module.build for name, module in MODULES.items()}
