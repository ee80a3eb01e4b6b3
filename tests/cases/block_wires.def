VERSION 5.8 ;
DESIGN probe ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 10000 10000 ) ;
COMPONENTS 3 ;
    - u0 stscl_buf + PLACED ( 0 0 ) N ;
    - u1 stscl_buf + PLACED ( 7200 0 ) FS ;
    - f0 sg13g2_fill_1 + PLACED ( 0 7560 ) N ;
END COMPONENTS
NETS 2 ;
    - VBN ( u0 VBN ) ( u1 VBN ) + USE SIGNAL
      + ROUTED Metal2 ( 100 200 0 ) ( * 700 )
      NEW Metal3 ( 100 700 ) ( 600 * )
      NEW Metal2 ( 600 700 ) Via2_YX
      NEW Metal3 ( 600 700 ) RECT ( 0 -100 240 100 )
      NEW Metal2 ( 600 700 ) ( * 1200 ) ( 900 * ) ;
    - VBP ( u0 VBP ) ( u1 VBP ) + USE SIGNAL
      + ROUTED Metal2 ( * 200 ) ( 300 * ) ;
END NETS
END DESIGN
