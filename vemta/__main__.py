from vemta.cli import main

raise SystemExit(main())
