import sys

from sutmirrorlib.cli import main

sys.exit(main())
