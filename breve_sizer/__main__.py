from breve_sizer.cli import main

raise SystemExit(main())
