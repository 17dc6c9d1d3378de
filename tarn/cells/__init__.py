# ==============================================================================
# tarn/cells/__init__.py : cell assemblies of the library
# ==============================================================================

from tarn.cells import inv, tap

MODULES = {module.NAME: module for module in (inv, tap)}
ASSEMBLIES = {name: module.build for name, module in MODULES.items()}
