import sys

from lacrxsizer.cli import main

sys.exit(main())
