<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>Anvek: register the PCell library "Anvek" (3.3 V thick-oxide cells for IHP SG13G2)</description>
 <version/>
 <category>pymacros</category>
 <prolog/>
 <epilog/>
 <doc/>
 <autorun>true</autorun>
 <autorun-early>false</autorun-early>
 <shortcut/>
 <show-in-menu>false</show-in-menu>
 <group-name/>
 <menu-path/>
 <interpreter>python</interpreter>
 <dsl-interpreter-name/>
 <text># register library "Anvek"
# repository: $ANVEK_ROOT, else the macro's parent folder
import os
import sys

_root = os.environ.get("ANVEK_ROOT")
if not _root:
    _here = globals().get("__file__")
    if not _here:
        raise RuntimeError("Anvek: set ANVEK_ROOT to the repository's folder")
    _root = os.path.dirname(os.path.dirname(os.path.abspath(_here)))
if _root not in sys.path:
    sys.path.insert(0, _root)

from anvek import library

library.register()
</text>
</klayout-macro>
