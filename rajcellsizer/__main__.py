import sys

from rajcellsizer.cli import main

sys.exit(main())
