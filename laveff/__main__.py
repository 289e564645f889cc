import sys

from laveff.cli import main

sys.exit(main())
